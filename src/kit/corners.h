// Step 1 of the architecture: the kit's shipped corners and the resolution of the targets.
#pragma once
#include <string>
#include <vector>

namespace decor::kit {

// One shipped corner; the _ccsnoise twin of a file is the same corner (design review R5).
struct ShippedCorner {
  std::string name;                 // tt_025C_1v80, from the operating_conditions name
  std::string process;              // tt, ss, ff: the name's prefix, checked against the file name
  double vdd = 0, temp = 0;         // from the operating_conditions fields
  std::vector<std::string> files;   // the plain file first, then twins
};

// Scans PDK_ROOT/PDK/libs.ref/LIBRARY/lib/*.lib (headers only). Errors (std::runtime_error) with a
// clear message: a missing folder (naming the kit), no .lib file, a garbled header (file:line), a
// process prefix that disagrees with the file name.
std::vector<ShippedCorner> scan_shipped(const std::string& lib_dir, const std::string& library);

// The kit's own corner name: tt_085C_1v50, ss_n40C_1v60.
std::string corner_name(const std::string& process, double vdd, double temp);

struct Target {
  std::string process;
  double vdd = 0, temp = 0;
  std::string origin;               // "FILE:LINE" of its declaration, for messages
};

struct Corner {
  std::string name;
  std::string process;
  double vdd = 0, temp = 0;
  std::string role;                 // "correlation" (shipped) or "target"
  std::string shipped_file;         // correlation: the kit's file of this corner
  std::string index_corner;         // the shipped corner whose cells' indices the grids take
  bool extrapolated = false;        // temperature outside -40..125 C
};

// Tolerances of a match with a shipped corner: same process, |dV| < 1 mV, |dT| < 0.5 C.
constexpr double kVddTolerance = 1e-3;
constexpr double kTempTolerance = 0.5;

// Resolves the targets against the shipped list; the always-run correlation corners come first.
std::vector<Corner> resolve_corners(const std::vector<ShippedCorner>& shipped,
                                    const std::vector<std::string>& always_correlation,
                                    const std::vector<Target>& targets);

}  // namespace decor::kit
