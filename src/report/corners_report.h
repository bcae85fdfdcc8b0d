// reports/corners.md and build/corners.toml from the resolved corners
#pragma once
#include <string>
#include <vector>

#include "kit/corners.h"

namespace decor::report {
// reports/corners.md: corners run with role and extrapolation, shipped corners found
// Throws std::invalid_argument for a corner whose temperature is not finite or whose extrapolated
// flag disagrees with its temperature.
std::string corners_markdown(const std::vector<kit::ShippedCorner>& shipped,
                             const std::vector<kit::Corner>& run, const std::string& lib_dir_label,
                             const std::string& run_id);
// build/corners.toml: the list that make and the workers read
std::string corners_toml(const std::vector<kit::Corner>& run);
}  // namespace decor::report
