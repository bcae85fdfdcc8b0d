#pragma once
#include <string>
#include <vector>

#include "kit/corners.h"

namespace decor::report {
// reports/corners.md: the shipped corners found, the corners that are run and their role, and
// which temperatures are extrapolations (outside -40..125 C).
std::string corners_markdown(const std::vector<kit::ShippedCorner>& shipped,
                             const std::vector<kit::Corner>& run, const std::string& lib_dir_label,
                             const std::string& run_id);
// build/corners.toml: the resolved list that make and the workers read.
std::string corners_toml(const std::vector<kit::Corner>& run);
}  // namespace decor::report
