#include "kit/lef.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace decor::kit {

MacroSize lef_macro_size(const std::string& path, const std::string& macro) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read LEF " + path);
  std::string line;
  int n = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++n;
    std::istringstream ss(line);
    std::string w;
    ss >> w;
    if (w == "MACRO") {
      std::string name;
      ss >> name;
      inside = name == macro;
    } else if (inside && w == "SIZE") {
      MacroSize s;
      std::string by;
      if (!(ss >> s.width >> by >> s.height) || by != "BY" || !(s.width > 0) || !(s.height > 0))
        throw std::runtime_error(path + ":" + std::to_string(n) + ": garbled SIZE of " + macro);
      return s;
    } else if (inside && w == "END") {
      std::string name;
      ss >> name;
      if (name == macro) break;
    }
  }
  throw std::runtime_error(path + ": no SIZE for macro " + macro);
}

}  // namespace decor::kit
