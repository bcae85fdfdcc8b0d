#include "app/env.h"

#include <fmt/format.h>

#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <stdexcept>
#include <thread>
#include <toml++/toml.hpp>

#include "bench/deck.h"
#include "resultdb/resultdb.h"

namespace decor::app {

std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  return (r && *r) ? r : throw std::runtime_error("PDK_ROOT is not set: the folder that holds the sky130A kit");
}

namespace {
std::string shell_line(const std::string& cmd) {
  std::string out;
  if (FILE* p = popen(cmd.c_str(), "r")) {
    char buf[256];
    while (fgets(buf, sizeof buf, p)) out += buf;
    pclose(p);
  }
  while (!out.empty() && (out.back() == '\n' || out.back() == ' ')) out.pop_back();
  return out;
}
}  // namespace

// run id: UTC time, git commit, core count; DECOR_RUN_ID, set by make, gives all workers of one
// run the same id
std::string run_id() {
  if (const char* e = std::getenv("DECOR_RUN_ID"); e && *e) return e;
  std::time_t t = std::time(nullptr);
  char ts[32];
  std::strftime(ts, sizeof ts, "%Y-%m-%dT%H:%M:%SZ", std::gmtime(&t));
  std::string commit = shell_line("git rev-parse --short=12 HEAD 2>/dev/null");
  if (commit.empty()) commit = "no-git";
  return fmt::format("{}-{}-{}cores", ts, commit, std::thread::hardware_concurrency());
}

std::string lib_dir(const std::string& pdk, const std::string& library) {
  return fmt::format("{}/{}/libs.ref/{}/lib", pdk_root(), pdk, library);
}

// kit version record: the node information file's hash, with the library's name
std::string kit_record(const std::string& pdk, const std::string& library) {
  const std::string info = fmt::format("{}/{}/.config/nodeinfo.json", pdk_root(), pdk);
  std::string text;
  try {
    text = bench::read_text(info);
  } catch (const std::exception&) {
    throw std::runtime_error("the kit has no version record: " + info);
  }
  return pdk + "/" + library + "/" + resultdb::xxh128_hex(text);
}


CornerRow find_corner(const std::string& corners_file, const std::string& name) {
  toml::table t;
  try {
    t = toml::parse_file(corners_file);
  } catch (const toml::parse_error& e) {
    throw std::runtime_error(fmt::format("{}:{}: {}", corners_file, e.source().begin.line, e.description()));
  }
  if (auto arr = t["corner"].as_array())
    for (auto& n : *arr) {
      auto* c = n.as_table();
      if (!c || (*c)["name"].value_or(std::string()) != name) continue;
      CornerRow r;
      r.name = name;
      r.process = (*c)["process"].value_or(std::string());
      r.role = (*c)["role"].value_or(std::string());
      r.index_corner = (*c)["index_corner"].value_or(std::string());
      r.vdd = (*c)["vdd"].value_or(0.0);
      r.temp = (*c)["temp"].value_or(0.0);
      if (r.process.empty() || r.index_corner.empty() || !(r.vdd > 0))
        throw std::runtime_error(corners_file + ": corner " + name + " is incomplete");
      return r;
    }
  throw std::runtime_error(corners_file + ": no corner " + name + " (run decor corners first)");
}

}  // namespace decor::app
