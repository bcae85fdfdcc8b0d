// For the tests that run decor: a temporary folder, a file's text, one run.
#pragma once
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace decor_test {

namespace fs = std::filesystem;

inline std::string read(const fs::path& p) {
  std::ifstream in(p);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

struct Outcome {
  int status = -1;
  std::string out, err;
};

// decor ARGS from the project root; stdout and stderr kept in DIR/TAG.out and DIR/TAG.err
inline Outcome run_decor(const std::string& args, const fs::path& dir, const std::string& tag = "run") {
  const fs::path o = dir / (tag + ".out"), e = dir / (tag + ".err");
  const std::string cmd = std::string("cd '") + DECOR_SOURCE_DIR + "' && '" + DECOR_BINARY + "' " + args +
                          " >'" + o.string() + "' 2>'" + e.string() + "'";
  const int rc = std::system(cmd.c_str());
  return {WIFEXITED(rc) ? WEXITSTATUS(rc) : -1, read(o), read(e)};
}

// a folder under the temporary directory, named for the test and the process, removed at the end
class Folder {
 public:
  explicit Folder(const std::string& name)
      : dir_(fs::temp_directory_path() / (name + "-" + std::to_string(::getpid()))) {
    fs::remove_all(dir_);
    fs::create_directories(dir_);
  }
  ~Folder() {
    std::error_code ec;
    fs::remove_all(dir_, ec);
  }
  Folder(const Folder&) = delete;
  Folder& operator=(const Folder&) = delete;
  const fs::path& path() const { return dir_; }

 private:
  fs::path dir_;
};

}  // namespace decor_test
