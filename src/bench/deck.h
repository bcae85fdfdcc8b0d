// SPICE deck templates: {name} fields filled from a map; an unknown or unused field is an error.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace decor::bench {

std::string render(const std::string& template_text, const std::map<std::string, std::string>& fields,
                   const std::string& template_name, bool keep_pdk_root = true);
std::string read_text(const std::string& path);
std::vector<std::string> split_lines(const std::string& text);

// ports of a cell's subcircuit in the kit's netlist, in order; throws naming the file
std::vector<std::string> subckt_ports(const std::string& netlist_path, const std::string& cell);

// option sets: "fast" for characterisation, "golden" for the second ring
std::string option_text(const std::string& option_set);

}  // namespace decor::bench
