// What every decor command reads of its surroundings: the kit's folder, the run id, the resolved
// corners.
#pragma once
#include <string>

namespace decor::app {

// $PDK_ROOT; throws when it is not set
std::string pdk_root();

// UTC time, git commit, core count; DECOR_RUN_ID, set by make, gives all workers of one run the
// same id
std::string run_id();

std::string lib_dir(const std::string& pdk, const std::string& library);

// kit version record: the node information file's hash, with the library's name
std::string kit_record(const std::string& pdk, const std::string& library);

// one corner of build/corners.toml
struct CornerRow {
  std::string name, process, role, index_corner;
  double vdd = 0, temp = 0;
};
CornerRow find_corner(const std::string& corners_file, const std::string& name);

}  // namespace decor::app
