// The kit's LEF: a macro's SIZE, for the cell's area (a layout fact, not a characterised one).
#pragma once
#include <string>

namespace decor::kit {
struct MacroSize {
  double width = 0, height = 0;   // microns
  double area() const { return width * height; }
};
// Throws std::runtime_error naming the file (and line) when the macro or its SIZE is missing or garbled.
MacroSize lef_macro_size(const std::string& lef_path, const std::string& macro);
}  // namespace decor::kit
