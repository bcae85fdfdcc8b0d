// Another program's exit status and output (stdout and stderr), for the tests that run one.
#pragma once
#include <sys/wait.h>

#include <array>
#include <cstdio>
#include <string>

namespace decor_test {

struct Run {
  int status = -1;
  std::string output;
};

inline Run run(const std::string& cmd) {
  Run r;
  FILE* f = ::popen((cmd + " 2>&1").c_str(), "r");
  if (!f) return r;
  std::array<char, 4096> buf{};
  std::size_t n;
  while ((n = std::fread(buf.data(), 1, buf.size(), f)) > 0) r.output.append(buf.data(), n);
  const int st = ::pclose(f);
  r.status = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  return r;
}

}  // namespace decor_test
