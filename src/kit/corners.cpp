// shipped-corner scan and target resolution
#include "kit/corners.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>

#include "kit/liberty.h"

namespace fs = std::filesystem;

namespace decor::kit {
namespace {

bool ends_with(const std::string& s, const std::string& tail) {
  return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

// fixed point, trailing zeros cut down to min_decimals
std::string fixed(double v, int decimals, int min_decimals) {
  std::string s = fmt::format("{:.{}f}", v, decimals);
  std::size_t dot = s.find('.');
  if (dot == std::string::npos) return s;
  std::size_t keep = dot + 1 + static_cast<std::size_t>(min_decimals);
  while (s.size() > keep && s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  return s;
}

// missing-folder message, naming the absent kit or library
std::string missing_folder(const fs::path& dir, std::string library) {
  fs::path p = dir.lexically_normal();
  if (p.filename().empty()) p = p.parent_path();
  fs::path lib_folder = p.parent_path();             // .../libs.ref/LIBRARY
  fs::path libs_ref = lib_folder.parent_path();      // .../libs.ref
  if (p.filename() == "lib" && libs_ref.filename() == "libs.ref") {
    fs::path kit_root = libs_ref.parent_path();
    std::string kit = kit_root.filename().string();
    std::string in_path = lib_folder.filename().string();
    if (in_path != library) library = in_path + " (for " + library + ")";
    std::error_code ec;
    if (!fs::is_directory(kit_root, ec))
      return fmt::format("kit {} not found: {} does not exist (looked for library {}'s Liberty "
                         "folder {})",
                         kit, kit_root.string(), library, dir.string());
    if (!fs::is_directory(lib_folder, ec))
      return fmt::format("library {} not found in kit {}: {} does not exist", library, kit,
                         lib_folder.string());
    return fmt::format("library {} of kit {}: Liberty folder {} not found", library, kit,
                       dir.string());
  }
  return fmt::format("library {}: Liberty folder {} not found (kit or library not installed)",
                     library, dir.string());
}

bool same_corner(const std::string& pa, double va, double ta, const std::string& pb, double vb,
                 double tb) {
  return pa == pb && std::fabs(va - vb) < kVddTolerance && std::fabs(ta - tb) < kTempTolerance;
}

}  // namespace

bool outside_temp_range(double temp) { return temp < kTempLow || temp > kTempHigh; }

std::string corner_name(const std::string& process, double vdd, double temp) {
  if (process.empty()) throw std::runtime_error("corner_name: empty process");
  if (!std::isfinite(vdd) || vdd <= 0 || !std::isfinite(temp))
    throw std::runtime_error(fmt::format("corner_name: bad vdd {} or temperature {}", vdd, temp));
  // kit's form: 025C, 100C, n40C; 1v80
  // Keep digits the form cannot hold (1v6011, 100p51C): rounded, two corners could share a name.
  std::string t = fixed(std::fabs(temp), 3, 0);
  std::size_t dot = t.find('.');
  std::string whole = t.substr(0, dot);
  std::string frac = dot == std::string::npos ? "" : t.substr(dot + 1);
  std::string tname;
  if (temp < 0 && t != "0") {
    if (whole.size() < 2) whole.insert(0, 2 - whole.size(), '0');
    tname = "n" + whole;
  } else {
    if (whole.size() < 3) whole.insert(0, 3 - whole.size(), '0');
    tname = whole;
  }
  if (!frac.empty()) tname += "p" + frac;
  std::string v = fixed(vdd, 6, 2);
  std::replace(v.begin(), v.end(), '.', 'v');
  return fmt::format("{}_{}C_{}", process, tname, v);
}

std::vector<ShippedCorner> scan_shipped(const std::string& lib_dir, const std::string& library) {
  std::error_code ec;
  fs::path dir(lib_dir);
  if (!fs::exists(dir, ec)) throw std::runtime_error(missing_folder(dir, library));
  if (!fs::is_directory(dir, ec))
    throw std::runtime_error(fmt::format("library {}: {} is not a folder", library, lib_dir));

  const std::string prefix = library + "__";
  std::vector<std::string> names;
  for (const fs::directory_entry& e : fs::directory_iterator(dir, ec)) {
    std::string n = e.path().filename().string();
    if (n.rfind(prefix, 0) == 0 && ends_with(n, ".lib") && e.is_regular_file(ec)) names.push_back(n);
  }
  if (ec) throw std::runtime_error(fmt::format("library {}: cannot list {}: {}", library, lib_dir,
                                               ec.message()));
  if (names.empty())
    throw std::runtime_error(fmt::format("library {}: no {}*.lib file in {}", library, prefix,
                                         lib_dir));
  std::sort(names.begin(), names.end());

  std::map<std::string, ShippedCorner> by_name;
  for (const std::string& n : names) {
    std::string path = (dir / n).string();
    Group lib = parse_liberty_header(path);
    HeaderFacts h = read_header(lib);
    const Group* oc = lib.child("operating_conditions", h.operating_conditions);
    std::string oc_where = oc ? oc->where() : lib.where();
    const std::string& cname = h.operating_conditions;
    std::size_t us = cname.find('_');
    if (us == std::string::npos || us == 0)
      throw std::runtime_error(fmt::format("{}: operating_conditions {}: the name has no process "
                                           "prefix (tt_, ss_, ff_)",
                                           oc_where, cname));
    std::string process = cname.substr(0, us);
    for (char c : process)
      if (c < 'a' || c > 'z')
        throw std::runtime_error(fmt::format("{}: operating_conditions {}: process prefix {} is "
                                             "not lower-case letters",
                                             oc_where, cname, process));
    // file's corner: LIBRARY__NAME.lib or LIBRARY__NAME_ccsnoise.lib
    std::string stem = n.substr(prefix.size(), n.size() - prefix.size() - 4);
    bool twin = false;
    std::string file_corner = stem;
    if (ends_with(stem, "_ccsnoise")) {
      twin = true;
      file_corner = stem.substr(0, stem.size() - 9);
    }
    std::string file_process = file_corner.substr(0, file_corner.find('_'));
    if (file_process != process)
      throw std::runtime_error(fmt::format("{}: operating_conditions {} says process {}, but the "
                                           "file name says {}",
                                           oc_where, cname, process, file_process));
    if (file_corner != cname)
      throw std::runtime_error(fmt::format("{}: operating_conditions {} disagrees with the file "
                                           "name's corner {}",
                                           oc_where, cname, file_corner));
    std::string from_fields = corner_name(process, h.voltage, h.temperature);
    if (from_fields != cname)
      throw std::runtime_error(fmt::format("{}: operating_conditions {} has voltage {} and "
                                           "temperature {}, which the kit would name {}",
                                           oc_where, cname, h.voltage, h.temperature, from_fields));
    auto it = by_name.find(cname);
    if (it == by_name.end()) {
      ShippedCorner c;
      c.name = cname;
      c.process = process;
      c.vdd = h.voltage;
      c.temp = h.temperature;
      it = by_name.emplace(cname, std::move(c)).first;
    } else if (it->second.vdd != h.voltage || it->second.temp != h.temperature) {
      throw std::runtime_error(fmt::format("{}: operating_conditions {} ({} V, {} C) differs from "
                                           "its twin {} ({} V, {} C)",
                                           oc_where, cname, h.voltage, h.temperature,
                                           it->second.files.front(), it->second.vdd,
                                           it->second.temp));
    }
    if (twin)
      it->second.files.push_back(path);
    else
      it->second.files.insert(it->second.files.begin(), path);
  }
  std::vector<ShippedCorner> out;
  out.reserve(by_name.size());
  for (auto& kv : by_name) out.push_back(std::move(kv.second));
  return out;
}

std::vector<Corner> resolve_corners(const std::vector<ShippedCorner>& shipped,
                                    const std::vector<std::string>& always_correlation,
                                    const std::vector<Target>& targets) {
  std::vector<Corner> out;
  auto from_shipped = [](const ShippedCorner& s) {
    Corner c;
    c.name = s.name;
    c.process = s.process;
    c.vdd = s.vdd;
    c.temp = s.temp;
    c.role = "correlation";
    if (s.files.empty())
      throw std::runtime_error(fmt::format("shipped corner {} has no file", s.name));
    c.shipped_file = s.files.front();
    c.index_corner = s.name;
    c.extrapolated = outside_temp_range(s.temp);
    return c;
  };
  auto have = [&out](const std::string& name) {
    for (const Corner& c : out)
      if (c.name == name) return true;
    return false;
  };

  for (const std::string& name : always_correlation) {
    auto it = std::find_if(shipped.begin(), shipped.end(),
                           [&](const ShippedCorner& s) { return s.name == name; });
    if (it == shipped.end()) {
      std::string list;
      for (const ShippedCorner& s : shipped) list += (list.empty() ? "" : ", ") + s.name;
      throw std::runtime_error(fmt::format("correlation corner {} is not among the kit's shipped "
                                           "corners ({})",
                                           name, list));
    }
    if (!have(name)) out.push_back(from_shipped(*it));
  }

  for (const Target& t : targets) {
    const std::string at = t.origin.empty() ? std::string("target") : t.origin;
    if (t.process.empty())
      throw std::runtime_error(fmt::format("{}: target has no process", at));
    for (char c : t.process)
      if (c < 'a' || c > 'z')
        throw std::runtime_error(fmt::format("{}: target process {} is not lower-case letters", at,
                                             t.process));
    if (!std::isfinite(t.vdd) || t.vdd <= 0)
      throw std::runtime_error(fmt::format("{}: target vdd {} is not a positive voltage", at, t.vdd));
    if (!std::isfinite(t.temp) || t.temp < -273.15)
      throw std::runtime_error(fmt::format("{}: target temperature {} is not a temperature", at,
                                           t.temp));

    const ShippedCorner* match = nullptr;
    for (const ShippedCorner& s : shipped) {
      if (same_corner(t.process, t.vdd, t.temp, s.process, s.vdd, s.temp)) {
        if (match)
          throw std::runtime_error(fmt::format("{}: target {} {} V {} C matches two shipped corners, "
                                               "{} and {}",
                                               at, t.process, t.vdd, t.temp, match->name, s.name));
        match = &s;
      }
    }
    if (match) {
      if (!have(match->name)) out.push_back(from_shipped(*match));
      continue;
    }
    // Drop a target equal to a listed one; refuse one within the tolerances but unequal, in
    // either order: it would be one corner under two names.
    const Corner* same = nullptr;
    for (const Corner& c : out)
      if (same_corner(t.process, t.vdd, t.temp, c.process, c.vdd, c.temp)) same = &c;
    if (same) {
      if (same->vdd == t.vdd && same->temp == t.temp) continue;
      throw std::runtime_error(fmt::format("{}: target {} {} V {} C is within {} V and {} C of "
                                           "target {} ({} V, {} C) but not equal to it; list one",
                                           at, t.process, t.vdd, t.temp, kVddTolerance,
                                           kTempTolerance, same->name, same->vdd, same->temp));
    }

    if (always_correlation.empty())
      throw std::runtime_error(fmt::format("{}: target {} {} V {} C needs an always-run correlation "
                                           "corner to take its grid indices from; none is listed",
                                           at, t.process, t.vdd, t.temp));
    Corner c;
    c.name = corner_name(t.process, t.vdd, t.temp);
    c.process = t.process;
    c.vdd = t.vdd;
    c.temp = t.temp;
    c.role = "target";
    c.index_corner = always_correlation.front();
    c.extrapolated = outside_temp_range(t.temp);
    if (have(c.name))
      throw std::runtime_error(fmt::format("{}: target {} {} V {} C would be named {}, the name of "
                                           "a different corner",
                                           at, t.process, t.vdd, t.temp, c.name));
    for (const ShippedCorner& s : shipped)
      if (s.name == c.name)
        throw std::runtime_error(fmt::format("{}: target {} {} V {} C would be named {}, the name of "
                                             "a shipped corner it does not match",
                                             at, t.process, t.vdd, t.temp, c.name));
    out.push_back(std::move(c));
  }
  return out;
}

std::vector<std::string> model_sections(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read the kit's model library " + path);
  std::vector<std::string> out;
  for (std::string line; std::getline(in, line);) {
    std::istringstream ss(line);
    std::string word, name, extra;
    if (!(ss >> word)) continue;
    for (auto& ch : word) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    if (word != ".lib" || !(ss >> name) || (ss >> extra)) continue;
    if (std::find(out.begin(), out.end(), name) == out.end()) out.push_back(name);
  }
  if (in.bad()) throw std::runtime_error("cannot read the kit's model library " + path);
  return out;
}

void check_process(const std::string& process, const std::vector<std::string>& sections,
                   const std::string& origin, const std::string& label) {
  if (std::find(sections.begin(), sections.end(), process) != sections.end()) return;
  std::string list;
  for (const auto& s : sections) list += (list.empty() ? "" : ", ") + s;
  throw std::runtime_error(fmt::format("{}: process '{}' is not a section of {} (sections: {})", origin,
                                       process, label, list.empty() ? "none" : list));
}

}  // namespace decor::kit
