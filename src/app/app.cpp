#include "app/app.h"

#include <iostream>

namespace decor::app {
int main(int argc, char** argv) {
  std::cerr << "decor: no subcommand yet\n";
  return 2;
}
}  // namespace decor::app
