// The runner, its cache key and deck rendering.
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <random>
#include <regex>
#include <stdexcept>
#include <string>

#include "bench/characterise.h"
#include "bench/pulse.h"
#include "bench/deck.h"
#include "bench/runner.h"
#include "config/cellspec.h"
#include "measure/measure.h"
#include "resultdb/resultdb.h"
#include "resultdb/srchash.h"
#include "spice/session.h"

namespace test_bench {

namespace fs = std::filesystem;
using namespace decor;
using nlohmann::json;

namespace {

constexpr double kNs = 1e-9;
constexpr double kPf = 1e-12;
constexpr double kVdd = 1.8;
const char* kCell = "sky130_fd_sc_hd__dlxtp_1";

std::string src(const std::string& rel) { return std::string(DECOR_SOURCE_DIR) + "/" + rel; }

std::string pdk_root() {
  const char* r = std::getenv("PDK_ROOT");
  return (r && *r) ? r : throw std::runtime_error("PDK_ROOT is not set: the folder that holds the sky130A kit");
}

class TempDir {
 public:
  TempDir() {
    std::random_device rd;
    const auto t = std::chrono::steady_clock::now().time_since_epoch().count();
    dir_ = fs::temp_directory_path() / ("decor-test-bench-" + std::to_string(::getpid()) + "-" +
                                        std::to_string(t) + "-" + std::to_string(rd()));
    fs::create_directories(dir_);
  }
  ~TempDir() {
    std::error_code ec;
    fs::remove_all(dir_, ec);
  }
  std::string file(const std::string& name) const { return (dir_ / name).string(); }
  const fs::path& path() const { return dir_; }

 private:
  fs::path dir_;
};

// The dlxtp_1 session deck as `decor char` renders it: the real template, the kit netlist's ports.
std::string dlxtp_deck(const std::string& process = "tt", double vdd = 1.8, double temp = 25,
                       const std::string& corner = "tt_025C_1v80",
                       const std::string& option_set = "fast") {
  const auto decl = config::read_cell(src("config/cells/") + kCell + ".toml");
  const auto ports = bench::subckt_ports(
      pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", kCell);
  return bench::cell_deck(bench::read_text(src("templates/cell_tran.sp")), "sky130A", "sky130_fd_sc_hd", decl, ports, corner,
                          process, vdd, temp, option_set);
}

std::string with_pdk_root(std::string text) {
  for (size_t at; (at = text.find("{PDK_ROOT}")) != std::string::npos;) text.replace(at, 10, pdk_root());
  return text;
}

bench::RunnerSetup setup_for(const std::string& deck, const std::string& db,
                             const std::string& option_set = "fast") {
  bench::RunnerSetup s;
  s.cell = kCell;
  s.corner = "tt_025C_1v80";
  s.process = "tt";
  s.option_set = option_set;
  s.vdd = kVdd;
  s.temp = 25;
  s.pdk_root = pdk_root();
  s.deck_text = deck;
  s.kit_record = "sky130A/sky130_fd_sc_hd/test-record";
  s.run_id = "test_bench";
  s.db_path = db;
  return s;
}

// A delay-bench-like point (the layout of characterise.cpp plan_delay): D rises at t1 and falls at
// t2 (50% times) with straight ramps of slew / 0.6; GATE is given as a waveform; Q loaded.
struct DelayLike {
  bench::Point p;
  double t1 = 0, t2 = 0;
};

DelayLike delay_point(double slew, double load, const bench::Pwl& gate, double settle,
                      const std::string& name) {
  const measure::Thresholds th;
  const double r = bench::ramp_time(slew, th, measure::Edge::Rise);
  DelayLike d;
  d.t1 = 0.05 * kNs + r / 2;
  d.t2 = d.t1 + r + settle;
  bench::Pwl w(0.0);
  w.ramp(d.t1, kVdd, slew, th, kVdd).ramp(d.t2, 0.0, slew, th, kVdd);
  d.p.bench = "delay";
  d.p.request = name;
  d.p.sources.emplace("D", w);
  d.p.sources.emplace("GATE", gate);
  d.p.loads["Q"] = load;
  d.p.t_stop = d.t2 + r / 2 + settle;
  d.p.t_max = std::min(slew, 0.02 * kNs) / 5;
  return d;
}

// What the test measures on a point: Q's two edges after D's, and a digest of the whole Q wave
// (sample count, sum, last value) so that any difference in the simulation shows.
bench::MeasureFn delay_measure(double t1, double t2) {
  return [=](const spice::Vectors& v) {
    const measure::Thresholds th;
    measure::Wave q{v.at("time"), v.at("q")};
    measure::Wave d{v.at("time"), v.at("d")};
    json j;
    auto i1 = measure::input_mid(d, measure::Edge::Rise, kVdd, th, 0.0);
    auto i2 = measure::input_mid(d, measure::Edge::Fall, kVdd, th, (t1 + t2) / 2);
    auto o1 = measure::output_edge(q, measure::Edge::Rise, kVdd, th, 0.0);
    auto o2 = o1 ? measure::output_edge(q, measure::Edge::Fall, kVdd, th, o1->t_mid) : std::nullopt;
    j["d_rise"] = (i1 && o1) ? json(o1->t_mid - *i1) : json(nullptr);
    j["s_rise"] = o1 ? json(o1->slew) : json(nullptr);
    j["d_fall"] = (i2 && o2) ? json(o2->t_mid - *i2) : json(nullptr);
    j["s_fall"] = o2 ? json(o2->slew) : json(nullptr);
    double sum = 0;
    for (double x : q.v) sum += x;
    j["n"] = q.t.size();
    j["q_sum"] = sum;
    j["q_last"] = q.v.back();
    return j;
  };
}

// Point A: slow D (0.5 ns), heavy load, GATE closing at 1.2 ns while D is high (Q keeps 1).
// Point B: fast D (0.05 ns), light load, GATE held high (Q follows D both ways).
// Every element of A's state differs from B's and from the deck's own initial state.
DelayLike point_a() {
  const measure::Thresholds th;
  bench::Pwl g(kVdd);
  g.ramp(1.2 * kNs, 0.0, 0.05 * kNs, th, kVdd);
  return delay_point(0.5 * kNs, 0.0612504 * kPf, g, 1.0 * kNs, "A: GATE closes while D is high");
}
DelayLike point_b() {
  return delay_point(0.05 * kNs, 0.0034215700 * kPf, bench::Pwl(kVdd), 0.6 * kNs,
                     "B: GATE held high");
}

double num(const json& j, const char* k) {
  if (!j.contains(k) || !j[k].is_number()) throw std::runtime_error(std::string("no number ") + k);
  return j[k].get<double>();
}

}  // namespace

// ---- point B after a cached point A equals point B after a fresh load

TEST(RunnerCache, PointAfterCachedPointEqualsPointAfterFreshLoad) {
  TempDir tmp;
  const std::string deck = dlxtp_deck();
  const DelayLike a = point_a(), b = point_b();

  // Result file 1: A simulated, then B simulated in the same session (A's state was applied last).
  json b1;
  std::string key_a;
  {
    bench::Runner r1(setup_for(deck, tmp.file("one.sqlite")));
    auto ra = r1.run(a.p, delay_measure(a.t1, a.t2));
    ASSERT_TRUE(ra.ok) << ra.error;
    EXPECT_FALSE(ra.cached);
    // A's GATE closed before D fell: Q rose and then kept its value.
    EXPECT_TRUE(ra.values["d_rise"].is_number());
    EXPECT_TRUE(ra.values["d_fall"].is_null());
    auto rb = r1.run(b.p, delay_measure(b.t1, b.t2));
    ASSERT_TRUE(rb.ok) << rb.error;
    EXPECT_FALSE(rb.cached);
    EXPECT_EQ(r1.simulated(), 2);
    b1 = rb.values;
    key_a = r1.key_of(a.p);
  }

  // Result file 2: A's row taken from file 1, so A is read from the cache; the session is loaded
  // afresh before B is simulated.
  json b2;
  {
    resultdb::ResultDb one(tmp.file("one.sqlite"));
    auto row = one.get(key_a);
    ASSERT_TRUE(row.has_value());
    resultdb::ResultDb two(tmp.file("two.sqlite"));
    two.put(*row);
  }
  spice::Session::get().load(bench::split_lines(with_pdk_root(deck)));
  {
    bench::Runner r2(setup_for(deck, tmp.file("two.sqlite")));
    EXPECT_EQ(r2.key_of(a.p), key_a);
    auto ra = r2.run(a.p, delay_measure(a.t1, a.t2));
    ASSERT_TRUE(ra.ok) << ra.error;
    EXPECT_TRUE(ra.cached);
    EXPECT_EQ(r2.simulated(), 0);
    auto rb = r2.run(b.p, delay_measure(b.t1, b.t2));
    ASSERT_TRUE(rb.ok) << rb.error;
    EXPECT_FALSE(rb.cached);
    EXPECT_EQ(r2.simulated(), 1);
    b2 = rb.values;
  }

  // B's measured values, and the digest of its whole Q wave, are equal.
  for (const char* k : {"d_rise", "s_rise", "d_fall", "s_fall", "q_sum", "q_last"}) {
    const double x1 = num(b1, k), x2 = num(b2, k);
    std::cout << "B " << k << ": after cached A " << x1 << ", after fresh load " << x2
              << ", difference " << (x2 - x1) << "\n";
    EXPECT_EQ(x1, x2) << k << " differs by " << (x2 - x1);
  }
  EXPECT_EQ(b1["n"], b2["n"]);
  // B is a real delay point: Q follows D both ways at a plausible D->Q delay.
  EXPECT_GT(num(b1, "d_rise"), 0.05 * kNs);
  EXPECT_LT(num(b1, "d_rise"), 0.5 * kNs);
  EXPECT_GT(num(b1, "d_fall"), 0.05 * kNs);
  EXPECT_LT(num(b1, "d_fall"), 0.5 * kNs);

  // The check can fail: B's D alter alone, sent after A's complete state, runs at A's GATE and
  // load and gives another answer.
  auto& ses = spice::Session::get();
  auto full_a = ses.run(a.p.alters(), a.p.tran(), a.p.t_stop);
  ASSERT_TRUE(full_a.converged) << full_a.error;
  bench::Point partial = b.p;
  partial.sources.erase("GATE");
  partial.loads.clear();
  auto rp = ses.run(partial.alters(), partial.tran(), partial.t_stop);
  ASSERT_TRUE(rp.converged) << rp.error;
  const json vp = delay_measure(b.t1, b.t2)(rp.vectors);
  EXPECT_NE(vp.dump(), b2.dump()) << "B with only its D alter gave B's full answer";
}

// ---- a cached value is never answered for another corner or option set

TEST(RunnerKey, AnotherCornerOrOptionSetGivesAnotherKey) {
  TempDir tmp;
  const DelayLike b = point_b();
  const std::string tt25 = dlxtp_deck();
  const std::string tt85 = dlxtp_deck("tt", 1.8, 85, "tt_085C_1v80");
  const std::string ss25 = dlxtp_deck("ss", 1.8, 25, "ss_025C_1v80");
  const std::string tt25_150 = dlxtp_deck("tt", 1.5, 25, "tt_025C_1v50");
  const std::string tt25_golden = dlxtp_deck("tt", 1.8, 25, "tt_025C_1v80", "golden");
  // The deck texts themselves differ where the corner does.
  EXPECT_NE(tt25.find(".temp 25"), std::string::npos) << tt25;
  EXPECT_NE(tt85.find(".temp 85"), std::string::npos) << tt85;
  EXPECT_NE(ss25.find("sky130.lib.spice\" ss"), std::string::npos) << ss25;

  const std::string k = bench::Runner(setup_for(tt25, tmp.file("k.sqlite"))).key_of(b.p);
  EXPECT_EQ(k.size(), 32u);
  EXPECT_EQ(bench::Runner(setup_for(tt25, tmp.file("k.sqlite"))).key_of(b.p), k);
  EXPECT_NE(bench::Runner(setup_for(tt85, tmp.file("k.sqlite"))).key_of(b.p), k);
  EXPECT_NE(bench::Runner(setup_for(ss25, tmp.file("k.sqlite"))).key_of(b.p), k);
  EXPECT_NE(bench::Runner(setup_for(tt25_150, tmp.file("k.sqlite"))).key_of(b.p), k);
  // The option set alone (same deck text) changes the key; so does the golden deck text.
  EXPECT_NE(bench::Runner(setup_for(tt25, tmp.file("k.sqlite"), "golden")).key_of(b.p), k);
  EXPECT_NE(bench::Runner(setup_for(tt25_golden, tmp.file("k.sqlite"), "golden")).key_of(b.p), k);
  EXPECT_NE(tt25_golden, tt25);
  // An unknown option set is an error, not another key.
  EXPECT_THROW(bench::Runner(setup_for(tt25, tmp.file("k.sqlite"), "nokit")).key_of(b.p),
               std::runtime_error);
}

TEST(RunnerKey, EveryPartOfThePointStateEntersTheKey) {
  TempDir tmp;
  bench::Runner r(setup_for(dlxtp_deck(), tmp.file("k.sqlite")));
  const DelayLike b = point_b();
  const std::string k = r.key_of(b.p);
  bench::Point p = b.p;
  p.loads["Q"] *= 1.001;
  EXPECT_NE(r.key_of(p), k);
  p = b.p;
  p.sources.at("GATE") = bench::Pwl(0.0);
  EXPECT_NE(r.key_of(p), k);
  p = b.p;
  p.t_max *= 0.5;
  EXPECT_NE(r.key_of(p), k);
  p = b.p;
  p.t_stop += 1e-12;
  EXPECT_NE(r.key_of(p), k);
  p = b.p;
  p.bench = "setup";
  EXPECT_NE(r.key_of(p), k);
  p = b.p;
  p.request += " (another watched output)";
  EXPECT_NE(r.key_of(p), k);
  // The kit's version record too.
  auto s = setup_for(dlxtp_deck(), tmp.file("k.sqlite"));
  s.kit_record = "sky130A/sky130_fd_sc_hd/another-record";
  EXPECT_NE(bench::Runner(s).key_of(b.p), k);
  // Where it runs does not: the run id, the result file and the PDK root are not in the key.
  s = setup_for(dlxtp_deck(), tmp.file("other.sqlite"));
  s.run_id = "another-run";
  s.pdk_root = "/elsewhere/pdk";
  EXPECT_EQ(bench::Runner(s).key_of(b.p), k);
}

TEST(RunnerKey, KeyIsTheCacheKeyOfItsPartsWithTheBuiltCodeHash) {
  TempDir tmp;
  const std::string deck = dlxtp_deck();
  bench::Runner r(setup_for(deck, tmp.file("k.sqlite")));
  const DelayLike b = point_b();
  resultdb::KeyParts k;
  k.deck_text = deck;
  for (const auto& a : b.p.alters()) k.point_state += a + "\n";
  k.point_state += b.p.tran() + "\n";
  k.request = b.p.bench + "\n" + b.p.request;
  k.option_set = std::string("fast\n") + bench::option_text("fast");
  k.ngspice_version = spice::Session::get().version();
  k.kit_record = "sky130A/sky130_fd_sc_hd/test-record";
  k.code_hash = resultdb::built_code_hash();
  EXPECT_EQ(r.key_of(b.p), resultdb::cache_key(k));
  // Another code hash (a changed measure/ or search/ source) gives another key.
  resultdb::KeyParts k2 = k;
  k2.code_hash[0] = k2.code_hash[0] == '0' ? '1' : '0';
  EXPECT_NE(resultdb::cache_key(k2), resultdb::cache_key(k));
}

// A result file holding the fast answer is a miss for the golden runner (small RC deck standing in
// for the cell: its source V1 and capacitor C1 are the point's pin "1").
TEST(RunnerCache, FastAnswerIsAMissForTheGoldenRunner) {
  TempDir tmp;
  const std::string deck = bench::read_text(src("tests/cases/spice/rc_saved.sp"));
  bench::Point p;
  p.bench = "delay";
  p.request = "rc step";
  const measure::Thresholds th;
  bench::Pwl w(0.0);
  w.ramp(0.1e-9, 1.0, 0.01e-9, th, 1.0);
  p.sources.emplace("1", w);
  p.loads["1"] = 1e-12;
  p.t_stop = 3e-9;
  p.t_max = 1e-11;
  auto measure = [](const spice::Vectors& v) {
    measure::Wave o{v.at("time"), v.at("out")};
    json j;
    j["v_end"] = o.v.back();
    return j;
  };
  const std::string db = tmp.file("shared.sqlite");
  spice::Session::get().load(bench::split_lines(deck));
  double v_fast = 0;
  {
    bench::Runner fast(setup_for(deck, db, "fast"));
    auto r = fast.run(p, measure);
    ASSERT_TRUE(r.ok) << r.error;
    EXPECT_FALSE(r.cached);
    v_fast = r.values["v_end"].get<double>();
    EXPECT_NEAR(v_fast, 1 - std::exp(-(3e-9 - 0.1e-9) / 1e-9), 0.01);
  }
  {
    // The same option set reads it back (the cache works at all).
    bench::Runner fast(setup_for(deck, db, "fast"));
    auto r = fast.run(p, measure);
    ASSERT_TRUE(r.ok) << r.error;
    EXPECT_TRUE(r.cached);
    EXPECT_EQ(fast.simulated(), 0);
    EXPECT_EQ(r.values["v_end"].get<double>(), v_fast);
  }
  {
    bench::Runner golden(setup_for(deck, db, "golden"));
    auto r = golden.run(p, measure);
    ASSERT_TRUE(r.ok) << r.error;
    EXPECT_FALSE(r.cached);
    EXPECT_EQ(golden.simulated(), 1);
    EXPECT_EQ(golden.cached(), 0);
  }
  resultdb::ResultDb file(db);
  const auto rows = file.all();
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_NE(rows[0].option_set, rows[1].option_set);
}

// A point that did not converge is stored as such and read back as an error, never as a value.
TEST(RunnerCache, FailedPointIsReadBackAsAnError) {
  TempDir tmp;
  const std::string deck = bench::read_text(src("tests/cases/spice/rc_saved.sp"));
  bench::Point p;
  p.bench = "delay";
  p.request = "load on a capacitor that is not there";
  p.sources.emplace("1", bench::Pwl(0.0));
  p.loads["nosuch"] = 1e-12;
  p.t_stop = 1e-9;
  p.t_max = 1e-11;
  auto measure = [](const spice::Vectors&) { return json{{"v", 1.0}}; };
  spice::Session::get().load(bench::split_lines(deck));
  {
    bench::Runner r(setup_for(deck, tmp.file("f.sqlite")));
    auto res = r.run(p, measure);
    EXPECT_FALSE(res.ok);
    EXPECT_FALSE(res.error.empty());
    EXPECT_TRUE(res.values.is_null());
  }
  bench::Runner r(setup_for(deck, tmp.file("f.sqlite")));
  auto res = r.run(p, measure);
  EXPECT_TRUE(res.cached);
  EXPECT_FALSE(res.ok);
  EXPECT_NE(res.error.find("cnosuch"), std::string::npos) << res.error;
  EXPECT_TRUE(res.values.is_null());
}

// ---- the keyed sources: a change of one byte changes the hash; the build's hash is the tree's

std::vector<std::string> keyed_folders() {
  std::vector<std::string> out;
  std::string list = DECOR_KEYED_FOLDER_LIST;
  for (size_t at = 0; at <= list.size();) {
    const size_t comma = std::min(list.find(',', at), list.size());
    if (comma > at) out.push_back(list.substr(at, comma - at));
    at = comma + 1;
  }
  return out;
}

TEST(SourceHash, EveryValueChangingFolderIsKeyedAndTheWriterIsNot) {
  const auto folders = keyed_folders();
  for (const char* f : {"src/kit", "src/config", "src/measure", "src/search", "src/resultdb",
                        "src/spice", "src/bench", "templates"})
    EXPECT_NE(std::find(folders.begin(), folders.end(), f), folders.end()) << f << " is not keyed";
  for (const char* f : {"src/liberty", "src/report", "src/app"})
    EXPECT_EQ(std::find(folders.begin(), folders.end(), f), folders.end()) << f << " is keyed";
}

TEST(SourceHash, OneByteOfMeasureOrKitChangesTheHash) {
  TempDir tmp;
  const auto folders = keyed_folders();
  for (const auto& f : folders) {
    fs::create_directories(tmp.path() / f);
    fs::copy(src(f), tmp.path() / f, fs::copy_options::recursive);
  }
  const std::string real = resultdb::hash_sources(DECOR_SOURCE_DIR, folders);
  const std::string copy = resultdb::hash_sources(tmp.path().string(), folders);
  // no absolute path enters the hash
  EXPECT_EQ(copy, real);
  for (const char* rel : {"src/measure/measure.cpp", "src/kit/liberty.cpp"}) {
    const fs::path m = tmp.path() / rel;
    std::string text = bench::read_text(m.string());
    ASSERT_GT(text.size(), 100u);
    const size_t at = text.size() / 2;
    const char old = text[at];
    text[at] = old == 'x' ? 'y' : 'x';
    { std::ofstream(m, std::ios::binary) << text; }
    EXPECT_NE(resultdb::hash_sources(tmp.path().string(), folders), real) << rel;
    text[at] = old;
    { std::ofstream(m, std::ios::binary) << text; }
    EXPECT_EQ(resultdb::hash_sources(tmp.path().string(), folders), real) << rel;
  }
  // an added file changes it too; a missing folder is an error
  { std::ofstream(tmp.path() / "src/search/extra.h") << "// extra\n"; }
  EXPECT_NE(resultdb::hash_sources(tmp.path().string(), folders), real);
  EXPECT_THROW(resultdb::hash_sources(tmp.path().string(), {"src/nosuch"}), std::runtime_error);
}

TEST(SourceHash, BuiltCodeHashIsTheHashOfTheSourceTree) {
  const std::string tree = resultdb::hash_sources(DECOR_SOURCE_DIR, keyed_folders());
  EXPECT_EQ(std::string(resultdb::built_code_hash()), tree)
      << "the binary was built from other sources than the tree holds";
}

// ---- deck rendering

TEST(DeckRender, UnknownFieldFailsNamingTheTemplate) {
  try {
    bench::render("* t\nR1 a b {nosuch}\n", {}, "templates/hand_test.sp");
    FAIL() << "an unknown field was rendered";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("templates/hand_test.sp"), std::string::npos) << m;
    EXPECT_NE(m.find("nosuch"), std::string::npos) << m;
    EXPECT_NE(m.find(":2:"), std::string::npos) << m;
  }
  // The real template with one field the bench does not fill.
  const std::string tmpl = bench::read_text(src("templates/cell_tran.sp")) + "* {bogus}\n";
  const auto decl = config::read_cell(src("config/cells/") + kCell + ".toml");
  const auto ports = bench::subckt_ports(
      pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", kCell);
  try {
    bench::cell_deck(tmpl, "sky130A", "sky130_fd_sc_hd", decl, ports, "tt_025C_1v80", "tt", 1.8, 25, "fast");
    FAIL() << "an unknown field was rendered";
  } catch (const std::runtime_error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find("templates/cell_tran.sp"), std::string::npos) << m;
    EXPECT_NE(m.find("bogus"), std::string::npos) << m;
  }
}

TEST(DeckRender, UnusedOrUnclosedFieldFails) {
  EXPECT_THROW(bench::render("* t\n", {{"temp", "25"}}, "templates/t.sp"), std::runtime_error);
  EXPECT_THROW(bench::render("* t {temp\n", {{"temp", "25"}}, "templates/t.sp"), std::runtime_error);
  EXPECT_EQ(bench::render("* t {temp}\n", {{"temp", "25"}}, "templates/t.sp"), "* t 25\n");
}

TEST(DeckRender, RenderedDeckHoldsNoAbsolutePath) {
  const std::string deck = dlxtp_deck();
  EXPECT_NE(deck.find("\"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice\" tt"),
            std::string::npos) << deck;
  EXPECT_NE(deck.find("\"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""),
            std::string::npos) << deck;
  EXPECT_EQ(deck.find(pdk_root() + "/"), std::string::npos) << deck;
  EXPECT_EQ(deck.find(DECOR_SOURCE_DIR), std::string::npos) << deck;
  // No path starting at the root anywhere (a '/' after a blank, a quote, '=' or '(').
  const std::regex abs_path(R"((^|[\s"'=(])/)");
  for (const auto& line : bench::split_lines(deck))
    EXPECT_FALSE(std::regex_search(line, abs_path)) << line;
  // The deck loads once {PDK_ROOT} is filled in, and names every pin's source and the load.
  for (const char* s : {"VD D 0", "VGATE GATE 0", "CQ Q 0", "X0 ", ".temp 25", "i(VD)", "v(Q)"})
    EXPECT_NE(deck.find(s), std::string::npos) << s;
}

TEST(DeckRender, PinNotInTheNetlistFailsNamingTheDeclaration) {
  auto decl = config::read_cell(src("config/cells/") + kCell + ".toml");
  const auto ports = bench::subckt_ports(
      pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", kCell);
  config::PinDecl extra;
  extra.name = "NOKIT";
  extra.direction = "input";
  decl.pins.push_back(extra);
  try {
    bench::cell_deck(bench::read_text(src("templates/cell_tran.sp")), "sky130A", "sky130_fd_sc_hd", decl, ports, "tt_025C_1v80",
                     "tt", 1.8, 25, "fast");
    FAIL() << "a pin that is no port was accepted";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("NOKIT"), std::string::npos) << e.what();
  }
  EXPECT_THROW(bench::subckt_ports(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
                                   "sky130_fd_sc_hd.spice", "sky130_fd_sc_hd__nokit_1"),
               std::runtime_error);
}

namespace {
// a case that passes at and above thr, counting its calls
std::function<decor::search::Probe(double)> pulse_case(double thr, int* calls) {
  return [thr, calls](double w) {
    ++*calls;
    return w >= thr ? decor::search::Probe{decor::search::Outcome::Pass, ""}
                    : decor::search::Probe{decor::search::Outcome::Fail, "pushout"};
  };
}
}  // namespace

// The pulse width is the greatest over its cases, unequal in both orders: a lesser later case is
// tried at the value and the probe step beyond it only; a greater one is searched from there.
TEST(GreatestPulse, GreatestOfTheCasesInBothOrders) {
  const double ps = 1e-12;
  const auto q = decor::bench::pulse_request(100 * ps, 2100 * ps, decor::bench::Seed{130 * ps, 50 * ps});
  const auto whole = decor::bench::pulse_request(100 * ps, 2100 * ps, std::nullopt);
  int a = 0, b = 0;
  auto r = decor::bench::greatest_pulse({pulse_case(131.4 * ps, &a), pulse_case(122.2 * ps, &b)}, q, whole, {"a", "b"});
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_GE(r.value, 131.4 * ps);
  EXPECT_LE(r.value - 131.4 * ps, 1 * ps);
  EXPECT_EQ(b, 2);
  a = b = 0;
  r = decor::bench::greatest_pulse({pulse_case(122.2 * ps, &a), pulse_case(131.4 * ps, &b)}, q, whole, {"a", "b"});
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_GE(r.value, 131.4 * ps);
  EXPECT_LE(r.value - 131.4 * ps, 1 * ps);
  EXPECT_GT(b, 2);
}

// A later case that passes at the value but fails the probe beyond it is not monotonic; an error
// in any case fails the entry with the case's name; no case at all is refused.
TEST(GreatestPulse, NonMonotonicOrErringCaseFails) {
  const double ps = 1e-12;
  const auto q = decor::bench::pulse_request(100 * ps, 2100 * ps, std::nullopt);
  const auto& whole = q;
  int a = 0;
  auto gap = [](double w) {   // passes from 120 ps, except between 130 and 140 ps
    const bool ok = w >= 120e-12 && !(w > 130e-12 && w < 140e-12);
    return decor::search::Probe{ok ? decor::search::Outcome::Pass : decor::search::Outcome::Fail, ok ? "" : "gap"};
  };
  auto r = decor::bench::greatest_pulse({pulse_case(128.5 * ps, &a), gap}, q, whole, {"a", "b"});
  EXPECT_FALSE(r.ok);
  EXPECT_EQ(r.reason.rfind("b: not monotonic", 0), 0u) << r.reason;
  auto err = [](double) { return decor::search::Probe{decor::search::Outcome::Error, "no convergence"}; };
  r = decor::bench::greatest_pulse({pulse_case(128.5 * ps, &a), err}, q, whole, {"a", "b"});
  EXPECT_FALSE(r.ok);
  EXPECT_EQ(r.reason, "b: no convergence");
  EXPECT_THROW(decor::bench::greatest_pulse({}, q, whole, {}), std::invalid_argument);
}

// A seeded search whose bracket cannot be widened across the threshold within its doublings
// starts again from the whole window; a seed within reach is searched from its own bracket.
TEST(SeededBisect, FallsBackToTheWholeWindowWhenTheSeedIsOutOfReach) {
  const double ps = 1e-12;
  int calls = 0;
  auto f = [&](double thr) {
    return [&calls, thr](double x) {
      ++calls;
      return x >= thr ? decor::search::Probe{decor::search::Outcome::Pass, ""}
                      : decor::search::Probe{decor::search::Outcome::Fail, "pushout"};
    };
  };
  const auto whole = decor::bench::constraint_request(2000 * ps, -400 * ps, -8000 * ps, 8000 * ps);
  // a seed 1 ps wide at 0: four doublings reach 31 ps, the threshold lies at 300 ps
  const auto seeded = decor::bench::seeded_request(decor::bench::Seed{0, 1 * ps}, 2000 * ps);
  auto r = decor::bench::seeded_bisect(f(300 * ps), seeded, whole);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_GE(r.value, 300 * ps);
  EXPECT_LE(r.value - 300 * ps, 1 * ps);
  EXPECT_EQ(r.simulations, calls);
  EXPECT_GT(calls, 2 + 4);
  // within reach (20 ps): no second search, and fewer runs than the whole window takes
  calls = 0;
  r = decor::bench::seeded_bisect(f(20 * ps), seeded, whole);
  ASSERT_TRUE(r.ok) << r.reason;
  EXPECT_LE(r.value - 20 * ps, 1 * ps);
  const int near = calls;
  calls = 0;
  ASSERT_TRUE(decor::search::bisect(f(20 * ps), whole).ok);
  EXPECT_LT(near, calls);
  // an error is no reason to start again
  auto err = [&](double) {
    ++calls;
    return decor::search::Probe{decor::search::Outcome::Error, "no convergence"};
  };
  calls = 0;
  r = decor::bench::seeded_bisect(err, seeded, whole);
  EXPECT_FALSE(r.ok);
  EXPECT_EQ(calls, 1);
}

// The pulse request: unseeded from the wide pulse down to the bound; a seed reaching below the
// bound puts its fail end on it; a seed above it has the bound as its window's edge.
TEST(PulseRequest, SeedAgainstTheRampBound) {
  const double ps = 1e-12;
  auto q = decor::bench::pulse_request(833 * ps, 2833 * ps, std::nullopt);
  EXPECT_DOUBLE_EQ(q.pass_x, 2833 * ps);
  EXPECT_DOUBLE_EQ(q.fail_x, 833 * ps);
  EXPECT_TRUE(q.fail_end_is_bound);
  q = decor::bench::pulse_request(833 * ps, 2833 * ps, decor::bench::Seed{840 * ps, 50 * ps});
  EXPECT_DOUBLE_EQ(q.fail_x, 833 * ps);
  EXPECT_DOUBLE_EQ(q.pass_x, 933 * ps);
  EXPECT_TRUE(q.fail_end_is_bound);
  EXPECT_FALSE(q.fail_window_is_bound);
  q = decor::bench::pulse_request(100 * ps, 2100 * ps, decor::bench::Seed{160 * ps, 50 * ps});
  EXPECT_DOUBLE_EQ(q.fail_x, 110 * ps);
  EXPECT_DOUBLE_EQ(q.pass_x, 210 * ps);
  EXPECT_FALSE(q.fail_end_is_bound);
  EXPECT_TRUE(q.fail_window_is_bound);
  EXPECT_DOUBLE_EQ(q.window_lo, 100 * ps);
}

}  // namespace test_bench
