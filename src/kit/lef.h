// cell area from the kit's LEF: a layout fact, not characterised
#pragma once
#include <string>

namespace decor::kit {
struct MacroSize {
  double width = 0, height = 0;   // microns
  double area() const { return width * height; }
};
// Throws std::runtime_error naming the file (and line) for a missing or garbled macro SIZE.
MacroSize lef_macro_size(const std::string& lef_path, const std::string& macro);
}  // namespace decor::kit
