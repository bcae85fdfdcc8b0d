// shipped-corner scan and target resolution
#include <stdexcept>
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>

#include "kit/corners.h"
#include "kit/liberty.h"

namespace test_kit_corners {

using namespace decor::kit;

namespace {

std::string cases() { return std::string(DECOR_SOURCE_DIR) + "/tests/cases/kit"; }

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  return (root && *root) ? root : throw std::runtime_error("PDK_ROOT is not set: the folder that holds the sky130A kit");
}

std::string kit_lib_dir() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib"; }

const std::string kLib = "sky130_fd_sc_hd";

std::string error_of(const std::function<void()>& f) {
  try {
    f();
  } catch (const std::exception& e) {
    return e.what();
  }
  ADD_FAILURE() << "expected an error, nothing was thrown";
  return "";
}

bool contains(const std::string& s, const std::string& part) {
  return s.find(part) != std::string::npos;
}

std::string base(const std::string& path) { return std::filesystem::path(path).filename().string(); }

const ShippedCorner* find(const std::vector<ShippedCorner>& v, const std::string& name) {
  for (const ShippedCorner& c : v)
    if (c.name == name) return &c;
  return nullptr;
}

// the real kit's shipped list, read once
const std::vector<ShippedCorner>& kit() {
  static const std::vector<ShippedCorner> k = scan_shipped(kit_lib_dir(), kLib);
  return k;
}

const std::vector<std::string> kAlways = {"tt_025C_1v80"};

Target target(const std::string& p, double v, double t) { return Target{p, v, t, "test"}; }

// one target resolved against the real kit: the last corner
Corner resolve_one(const std::string& p, double v, double t) {
  std::vector<Corner> r = resolve_corners(kit(), kAlways, {target(p, v, t)});
  if (r.empty()) throw std::runtime_error("no corners");
  return r.back();
}

}  // namespace

// ---- corner names ----

TEST(CornerName, KitForm) {
  EXPECT_EQ(corner_name("tt", 1.50, 85), "tt_085C_1v50");
  EXPECT_EQ(corner_name("ss", 1.60, 125), "ss_125C_1v60");
  EXPECT_EQ(corner_name("ss", 1.60, -40), "ss_n40C_1v60");
  EXPECT_EQ(corner_name("tt", 1.80, 25), "tt_025C_1v80");
  EXPECT_EQ(corner_name("ff", 1.95, 100), "ff_100C_1v95");
  EXPECT_EQ(corner_name("ss", 1.28, -40), "ss_n40C_1v28");
  EXPECT_EQ(corner_name("tt", 1.8, 0), "tt_000C_1v80");
  EXPECT_EQ(corner_name("tt", 1.8, -5), "tt_n05C_1v80");
  EXPECT_EQ(corner_name("tt", 1.8, 150), "tt_150C_1v80");
}

TEST(CornerName, ExtraDigitsKeepDistinctCornersApart) {
  EXPECT_EQ(corner_name("ss", 1.6011, 100), "ss_100C_1v6011");
  EXPECT_EQ(corner_name("ss", 1.60, 100.51), "ss_100p51C_1v60");
  EXPECT_EQ(corner_name("ss", 1.60, -40.5), "ss_n40p5C_1v60");
  EXPECT_NE(corner_name("ss", 1.6011, 100), corner_name("ss", 1.60, 100));
}

TEST(CornerName, RejectsBadInput) {
  error_of([] { corner_name("", 1.8, 25); });
  error_of([] { corner_name("tt", 0, 25); });
  error_of([] { corner_name("tt", -1.8, 25); });
  error_of([] { corner_name("tt", 1.8, std::nan("")); });
}

// ---- scan of a hand-written folder ----

TEST(ScanShipped, OwnFolderWithATwin) {
  const std::string dir = cases() + "/shipped_lib";
  std::vector<ShippedCorner> s = scan_shipped(dir, kLib);
  ASSERT_EQ(s.size(), 3u);
  const ShippedCorner* ff = find(s, "ff_n40C_1v95");
  ASSERT_NE(ff, nullptr);
  EXPECT_EQ(ff->process, "ff");
  EXPECT_EQ(ff->vdd, 1.95);
  EXPECT_EQ(ff->temp, -40.0);
  ASSERT_EQ(ff->files.size(), 2u);
  EXPECT_EQ(base(ff->files[0]), "sky130_fd_sc_hd__ff_n40C_1v95.lib");
  EXPECT_EQ(base(ff->files[1]), "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib");
  const ShippedCorner* ss = find(s, "ss_100C_1v60");
  ASSERT_NE(ss, nullptr);
  EXPECT_EQ(ss->process, "ss");
  EXPECT_EQ(ss->vdd, 1.6);
  EXPECT_EQ(ss->temp, 100.0);
  EXPECT_EQ(ss->files.size(), 1u);
  ASSERT_NE(find(s, "tt_025C_1v80"), nullptr);
  // another library's prefix lists nothing
  std::string m = error_of([&] { scan_shipped(dir, "sky130_fd_sc_hdll"); });
  EXPECT_TRUE(contains(m, "no sky130_fd_sc_hdll__*.lib")) << m;
}

TEST(ScanShipped, MissingFolder) {
  const std::string dir = cases() + "/no_such_folder/lib";
  std::string m = error_of([&] { scan_shipped(dir, kLib); });
  EXPECT_TRUE(contains(m, dir)) << m;
  EXPECT_TRUE(contains(m, "not found")) << m;
}

TEST(ScanShipped, MissingKitIsNamed) {
  const std::string dir = pdk_root() + "/nokit/libs.ref/sky130_fd_sc_hd/lib";
  std::string m = error_of([&] { scan_shipped(dir, kLib); });
  EXPECT_TRUE(contains(m, "kit nokit not found")) << m;
}

TEST(ScanShipped, MissingLibraryInAKitIsNamed) {
  const std::string dir = pdk_root() + "/sky130A/libs.ref/nolib/lib";
  std::string m = error_of([&] { scan_shipped(dir, "nolib"); });
  EXPECT_TRUE(contains(m, "library nolib not found in kit sky130A")) << m;
}

TEST(ScanShipped, FolderWithoutLibertyFiles) {
  auto dir = std::filesystem::temp_directory_path() / "decor_test_kit_empty_lib";
  std::filesystem::create_directories(dir);
  std::string m = error_of([&] { scan_shipped(dir.string(), kLib); });
  EXPECT_TRUE(contains(m, "no sky130_fd_sc_hd__*.lib")) << m;
  EXPECT_TRUE(contains(m, dir.string())) << m;
  std::filesystem::remove_all(dir);
}

TEST(ScanShipped, GarbledHeaderGivesFileAndLine) {
  const std::string dir = cases() + "/garbled_lib";
  std::string m = error_of([&] { scan_shipped(dir, kLib); });
  EXPECT_EQ(m.rfind(dir + "/sky130_fd_sc_hd__ss_100C_1v60.lib:14: ", 0), 0u) << m;
}

TEST(ScanShipped, ProcessThatDisagreesWithTheFileName) {
  const std::string dir = cases() + "/mismatch_lib";
  std::string m = error_of([&] { scan_shipped(dir, kLib); });
  EXPECT_EQ(m.rfind(dir + "/sky130_fd_sc_hd__ss_100C_1v60.lib:10: ", 0), 0u) << m;
  EXPECT_TRUE(contains(m, "process tt")) << m;
  EXPECT_TRUE(contains(m, "file name says ss")) << m;
}

TEST(ScanShipped, FieldsThatDisagreeWithTheName) {
  const std::string dir = cases() + "/fields_lib";
  std::string m = error_of([&] { scan_shipped(dir, kLib); });
  EXPECT_EQ(m.rfind(dir + "/sky130_fd_sc_hd__ss_100C_1v60.lib:10: ", 0), 0u) << m;
  EXPECT_TRUE(contains(m, "ss_100C_1v65")) << m;
}

// ---- scan of the kit ----

TEST(ScanShipped, KitCorners) {
  const std::vector<ShippedCorner>& s = kit();
  EXPECT_EQ(s.size(), 16u);  // 18 files, two of them _ccsnoise twins
  for (const ShippedCorner& c : s) {
    EXPECT_EQ(c.process, c.name.substr(0, c.name.find('_')));
    EXPECT_EQ(corner_name(c.process, c.vdd, c.temp), c.name);
    ASSERT_FALSE(c.files.empty());
    EXPECT_EQ(base(c.files[0]), "sky130_fd_sc_hd__" + c.name + ".lib");
  }
  const ShippedCorner* ff = find(s, "ff_n40C_1v95");
  ASSERT_NE(ff, nullptr);
  ASSERT_EQ(ff->files.size(), 2u);
  EXPECT_EQ(base(ff->files[1]), "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib");
  const ShippedCorner* ss = find(s, "ss_n40C_1v60");
  ASSERT_NE(ss, nullptr);
  EXPECT_EQ(ss->files.size(), 2u);
  const ShippedCorner* tt = find(s, "tt_025C_1v80");
  ASSERT_NE(tt, nullptr);
  EXPECT_EQ(tt->vdd, 1.8);
  EXPECT_EQ(tt->temp, 25.0);
  // every shipped file says process : 1.0; the process comes from the name
  HeaderFacts h = read_header(parse_liberty_header(find(s, "ss_100C_1v60")->files[0]));
  EXPECT_EQ(h.process, 1.0);
  EXPECT_EQ(find(s, "ss_100C_1v60")->process, "ss");
}

// ---- resolution against the kit ----

TEST(ResolveCorners, Ss160V100CIsTheShippedCorner) {
  std::vector<Corner> r = resolve_corners(kit(), kAlways, {target("ss", 1.60, 100)});
  ASSERT_EQ(r.size(), 2u);
  EXPECT_EQ(r[0].name, "tt_025C_1v80");
  EXPECT_EQ(r[0].role, "correlation");
  EXPECT_EQ(base(r[0].shipped_file), "sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(r[1].name, "ss_100C_1v60");
  EXPECT_EQ(r[1].role, "correlation");
  EXPECT_EQ(r[1].process, "ss");
  EXPECT_EQ(base(r[1].shipped_file), "sky130_fd_sc_hd__ss_100C_1v60.lib");
  EXPECT_EQ(r[1].index_corner, "ss_100C_1v60");
  EXPECT_FALSE(r[1].extrapolated);
}

TEST(ResolveCorners, Tt165V100CDoesNotMatchFf) {
  Corner c = resolve_one("tt", 1.65, 100);
  EXPECT_EQ(c.name, "tt_100C_1v65");
  EXPECT_EQ(c.role, "target");
  EXPECT_EQ(c.process, "tt");
  EXPECT_TRUE(c.shipped_file.empty());
  EXPECT_EQ(c.index_corner, "tt_025C_1v80");
  // same V and T with process ff: the shipped ff corner
  EXPECT_EQ(resolve_one("ff", 1.65, 100).name, "ff_100C_1v65");
  EXPECT_EQ(resolve_one("ff", 1.65, 100).role, "correlation");
}

TEST(ResolveCorners, VoltageTolerance) {
  // just past 1 mV on each side: a target; just inside: the shipped corner
  for (double v : {1.6011, 1.5989}) {
    Corner c = resolve_one("ss", v, 100);
    EXPECT_EQ(c.role, "target") << v;
    EXPECT_NE(c.name, "ss_100C_1v60") << v;
  }
  for (double v : {1.6009, 1.5991}) {
    Corner c = resolve_one("ss", v, 100);
    EXPECT_EQ(c.role, "correlation") << v;
    EXPECT_EQ(c.name, "ss_100C_1v60") << v;
    EXPECT_EQ(c.vdd, 1.60) << v;  // the shipped corner's own values
  }
}

TEST(ResolveCorners, TemperatureTolerance) {
  for (double t : {100.51, 99.49}) {
    Corner c = resolve_one("ss", 1.60, t);
    EXPECT_EQ(c.role, "target") << t;
    EXPECT_NE(c.name, "ss_100C_1v60") << t;
  }
  for (double t : {100.49, 99.51}) {
    Corner c = resolve_one("ss", 1.60, t);
    EXPECT_EQ(c.role, "correlation") << t;
    EXPECT_EQ(c.name, "ss_100C_1v60") << t;
    EXPECT_EQ(c.temp, 100.0) << t;
  }
}

TEST(ResolveCorners, Extrapolation) {
  EXPECT_TRUE(resolve_one("tt", 1.8, 150).extrapolated);
  EXPECT_TRUE(resolve_one("tt", 1.8, -55).extrapolated);
  EXPECT_TRUE(resolve_one("tt", 1.8, 125.01).extrapolated);
  EXPECT_TRUE(resolve_one("tt", 1.8, -40.01).extrapolated);
  EXPECT_FALSE(resolve_one("tt", 1.8, 125).extrapolated);
  EXPECT_FALSE(resolve_one("tt", 1.8, -40).extrapolated);
  EXPECT_FALSE(resolve_one("tt", 1.5, 85).extrapolated);
  EXPECT_EQ(resolve_one("tt", 1.8, -55).name, "tt_n55C_1v80");
}

TEST(ResolveCorners, ConfiguredTargets) {
  std::vector<Corner> r =
      resolve_corners(kit(), kAlways, {target("tt", 1.50, 85), target("ss", 1.60, 125)});
  ASSERT_EQ(r.size(), 3u);
  EXPECT_EQ(r[0].name, "tt_025C_1v80");
  EXPECT_EQ(r[0].index_corner, "tt_025C_1v80");
  EXPECT_EQ(r[1].name, "tt_085C_1v50");
  EXPECT_EQ(r[1].role, "target");
  EXPECT_EQ(r[1].index_corner, "tt_025C_1v80");
  EXPECT_EQ(r[2].name, "ss_125C_1v60");
  EXPECT_EQ(r[2].role, "target");
  EXPECT_FALSE(r[2].extrapolated);
}

TEST(ResolveCorners, DuplicatesAppearOnce) {
  // target equal to the always-run corner, before and after another
  for (const auto& ts : {std::vector<Target>{target("tt", 1.8, 25), target("tt", 1.5, 85)},
                         std::vector<Target>{target("tt", 1.5, 85), target("tt", 1.8, 25)}}) {
    std::vector<Corner> r = resolve_corners(kit(), kAlways, ts);
    ASSERT_EQ(r.size(), 2u);
    EXPECT_EQ(r[0].name, "tt_025C_1v80");
    EXPECT_EQ(r[1].name, "tt_085C_1v50");
  }
  // same target twice; a shipped corner reached twice
  std::vector<Corner> r = resolve_corners(
      kit(), {"tt_025C_1v80", "tt_025C_1v80"},
      {target("tt", 1.5, 85), target("tt", 1.5, 85), target("ss", 1.6, 100),
       target("ss", 1.6005, 100.2)});
  ASSERT_EQ(r.size(), 3u);
  EXPECT_EQ(r[1].name, "tt_085C_1v50");
  EXPECT_EQ(r[2].name, "ss_100C_1v60");
}

TEST(ResolveCorners, NearlyEqualTargetsAreAnErrorInBothOrders) {
  // within the tolerances but unequal: one corner under two names, an error in both orders
  for (const auto& ts : {std::vector<Target>{target("tt", 1.5, 85), target("tt", 1.5004, 85)},
                         std::vector<Target>{target("tt", 1.5004, 85), target("tt", 1.5, 85)}}) {
    std::string m = error_of([&] { resolve_corners(kit(), kAlways, ts); });
    EXPECT_TRUE(contains(m, "test")) << m;
  }
}

TEST(ResolveCorners, Errors) {
  std::string m = error_of([] { resolve_corners(kit(), {"tt_027C_1v80"}, {}); });
  EXPECT_TRUE(contains(m, "tt_027C_1v80")) << m;
  m = error_of([] { resolve_corners(kit(), {}, {target("tt", 1.5, 85)}); });
  EXPECT_TRUE(contains(m, "test:")) << m;
  m = error_of([] { resolve_corners(kit(), kAlways, {target("", 1.5, 85)}); });
  EXPECT_TRUE(contains(m, "test:")) << m;
  m = error_of([] { resolve_corners(kit(), kAlways, {target("TT", 1.5, 85)}); });
  EXPECT_TRUE(contains(m, "test:")) << m;
  m = error_of([] { resolve_corners(kit(), kAlways, {target("tt", 0, 85)}); });
  EXPECT_TRUE(contains(m, "test:")) << m;
  m = error_of([] { resolve_corners(kit(), kAlways, {target("tt", 1.5, std::nan(""))}); });
  EXPECT_TRUE(contains(m, "test:")) << m;
  // no always-run corner: a target equal to a shipped one still resolves
  std::vector<Corner> r = resolve_corners(kit(), {}, {target("ss", 1.6, 100)});
  ASSERT_EQ(r.size(), 1u);
  EXPECT_EQ(r[0].name, "ss_100C_1v60");
}

TEST(ResolveCorners, TwinCornerUsesThePlainFile) {
  Corner c = resolve_one("ff", 1.95, -40);
  EXPECT_EQ(c.name, "ff_n40C_1v95");
  EXPECT_EQ(c.role, "correlation");
  EXPECT_EQ(base(c.shipped_file), "sky130_fd_sc_hd__ff_n40C_1v95.lib");
}

TEST(ResolveCorners, TargetMatchingTwoShippedCornersInBothOrders) {
  // hand-made shipped lists: no kit has two corners 1.5 mV apart
  // within both tolerances: an error in either order; just outside the first: the second
  ShippedCorner a{"ss_100C_1v60", "ss", 1.600, 100, {"a.lib"}};
  ShippedCorner b{"ss_100C_1v6015", "ss", 1.6015, 100, {"b.lib"}};
  for (const auto& shipped : {std::vector<ShippedCorner>{a, b}, std::vector<ShippedCorner>{b, a}}) {
    std::string m = error_of([&] { resolve_corners(shipped, {}, {target("ss", 1.6008, 100)}); });
    EXPECT_TRUE(contains(m, "two shipped corners")) << m;
    std::vector<Corner> r = resolve_corners(shipped, {}, {target("ss", 1.6011, 100)});
    ASSERT_EQ(r.size(), 1u);
    EXPECT_EQ(r[0].name, "ss_100C_1v6015");
    EXPECT_EQ(r[0].shipped_file, "b.lib");
  }
}

// ---- model library sections

TEST(ModelSections, SectionsAreDefinitionsNotIncludesInFileOrder) {
  const auto s = model_sections(std::string(DECOR_SOURCE_DIR) + "/tests/cases/kit/models/sections.lib.spice");
  EXPECT_EQ(s, (std::vector<std::string>{"tt", "ss", "ff_mm"}));
}

TEST(ModelSections, TheKitsCombinedLibraryHoldsItsProcesses) {
  const char* r = std::getenv("PDK_ROOT");
  ASSERT_TRUE(r && *r) << "PDK_ROOT is not set";
  const auto s = model_sections(std::string(r) + "/sky130A/libs.tech/combined/sky130.lib.spice");
  for (const char* p : {"tt", "ss", "ff", "sf", "fs"})
    EXPECT_NE(std::find(s.begin(), s.end(), p), s.end()) << p;
  EXPECT_EQ(std::find(s.begin(), s.end(), "xx"), s.end());
}

TEST(ModelSections, MissingFileFailsAndGarbledFileHasNoSection) {
  std::string m = error_of([] { model_sections(std::string(DECOR_SOURCE_DIR) + "/tests/cases/kit/models/nosuch.lib.spice"); });
  EXPECT_TRUE(contains(m, "nosuch.lib.spice")) << m;
  const auto g = model_sections(std::string(DECOR_SOURCE_DIR) + "/tests/cases/kit/models/garbled.lib.spice");
  EXPECT_TRUE(g.empty());
  m = error_of([&] { check_process("tt", g, "test:3", "garbled.lib.spice"); });
  EXPECT_TRUE(contains(m, "test:3: process 'tt' is not a section of garbled.lib.spice (sections: none)")) << m;
}

TEST(CheckProcess, KnownPassesUnknownFailsListingTheSections) {
  const std::vector<std::string> s{"tt", "ss", "ff"};
  EXPECT_NO_THROW(check_process("ss", s, "test:1", "lib"));
  std::string m = error_of([&] { check_process("xx", s, "test:7", "lib"); });
  EXPECT_TRUE(contains(m, "test:7: process 'xx' is not a section of lib (sections: tt, ss, ff)")) << m;
  // a prefix or a longer name is not the section
  EXPECT_THROW(check_process("t", s, "test:1", "lib"), std::runtime_error);
  EXPECT_THROW(check_process("tt_mm", s, "test:1", "lib"), std::runtime_error);
}

}  // namespace test_kit_corners
