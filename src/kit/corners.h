// shipped corners and target resolution
#pragma once
#include <string>
#include <vector>

namespace decor::kit {

// shipped corner; a _ccsnoise twin is the same corner
struct ShippedCorner {
  std::string name;                 // tt_025C_1v80, from the operating_conditions name
  std::string process;              // tt, ss, ff: the name's prefix, checked against the file name
  double vdd = 0, temp = 0;         // from the operating_conditions fields
  std::vector<std::string> files;   // the plain file first, then twins
};

// headers of lib_dir/LIBRARY__*.lib
// Take the process from the operating_conditions name: every shipped file says process : 1.0.
// Throws std::runtime_error for a missing folder (naming the kit), no such file, a garbled header
// (FILE:LINE), or an operating_conditions name at odds with the file name or its own fields.
std::vector<ShippedCorner> scan_shipped(const std::string& lib_dir, const std::string& library);

// kit's form: tt_085C_1v50, ss_n40C_1v60
std::string corner_name(const std::string& process, double vdd, double temp);

struct Target {
  std::string process;
  double vdd = 0, temp = 0;
  std::string origin;               // FILE:LINE of its declaration
};

struct Corner {
  std::string name;
  std::string process;
  double vdd = 0, temp = 0;
  std::string role;                 // "correlation" (shipped) or "target"
  std::string shipped_file;         // correlation: the kit's file of this corner
  std::string index_corner;         // shipped corner whose table indices the grids take
  bool extrapolated = false;        // temperature outside kTempLow..kTempHigh
};

// match with a shipped corner, same process
constexpr double kVddTolerance = 1e-3;
constexpr double kTempTolerance = 0.5;

// the kit's characterised temperature range, C
constexpr double kTempLow = -40.0;
constexpr double kTempHigh = 125.0;
// inclusive: -40 and 125 C are inside
bool outside_temp_range(double temp);

// sections a SPICE model library defines (".lib NAME" lines, not ".lib FILE NAME" includes), in
// file order; throws naming a missing or unreadable file
std::vector<std::string> model_sections(const std::string& path);

// Throws "ORIGIN: process 'P' is not a section of LABEL (sections: ...)" unless `process` is one of
// `sections`.
void check_process(const std::string& process, const std::vector<std::string>& sections,
                   const std::string& origin, const std::string& label);

// always-run correlation corners first, then the targets
std::vector<Corner> resolve_corners(const std::vector<ShippedCorner>& shipped,
                                    const std::vector<std::string>& always_correlation,
                                    const std::vector<Target>& targets);

}  // namespace decor::kit
