// Result files, merge, cache key and source hash
#include <gtest/gtest.h>
#include <sqlite3.h>
#include <sys/wait.h>
#include <unistd.h>

#include <csignal>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <random>
#include <stdexcept>
#include <string>

#include "resultdb/resultdb.h"
#include "resultdb/srchash.h"

namespace test_resultdb {

namespace fs = std::filesystem;
using namespace decor::resultdb;

namespace {

// fresh temporary folder, removed at the end
class TempDir {
 public:
  TempDir() {
    std::random_device rd;
    const auto t = std::chrono::steady_clock::now().time_since_epoch().count();
    dir_ = fs::temp_directory_path() /
           ("decor-test-resultdb-" + std::to_string(::getpid()) + "-" + std::to_string(t) + "-" +
            std::to_string(rd()));
    fs::create_directories(dir_);
  }
  ~TempDir() {
    std::error_code ec;
    // Restore write permission first: a test may have removed it.
    fs::permissions(dir_, fs::perms::owner_all, fs::perm_options::add, ec);
    fs::remove_all(dir_, ec);
  }
  std::string file(const std::string& name) const { return (dir_ / name).string(); }
  const fs::path& path() const { return dir_; }

 private:
  fs::path dir_;
};

void write_file(const fs::path& p, const std::string& text) {
  fs::create_directories(p.parent_path());
  std::ofstream out(p, std::ios::binary);
  out << text;
  ASSERT_TRUE(out.good()) << p;
}

Row sample_row(const std::string& tag, const std::string& values = "{\"tpd\":1.25e-10}") {
  Row r;
  r.key = xxh128_hex("point " + tag);
  r.cell = "sky130_fd_sc_hd__inv_1";
  r.corner = "ss_100C_1v60";
  r.bench = "delay";
  r.point = "{\"slew\":1.5e-11,\"load\":5e-4,\"tag\":\"" + tag + "\"}";
  r.values = values;
  r.option_set = "fast";
  r.converged = true;
  r.sim_seconds = 0.42;
  r.run_id = "20250101T000000Z-abc1234-2";
  return r;
}

void expect_same(const Row& a, const Row& b) {
  EXPECT_EQ(a.key, b.key);
  EXPECT_EQ(a.cell, b.cell);
  EXPECT_EQ(a.corner, b.corner);
  EXPECT_EQ(a.bench, b.bench);
  EXPECT_EQ(a.point, b.point);
  EXPECT_EQ(a.values, b.values);
  EXPECT_EQ(a.option_set, b.option_set);
  EXPECT_EQ(a.converged, b.converged);
  EXPECT_EQ(a.sim_seconds, b.sim_seconds);
  EXPECT_EQ(a.run_id, b.run_id);
}

// runtime_error naming every one of names
void expect_error_naming(const std::function<void()>& f, const std::vector<std::string>& names) {
  try {
    f();
    ADD_FAILURE() << "no exception";
  } catch (const std::runtime_error& e) {
    for (const auto& n : names) EXPECT_NE(std::string(e.what()).find(n), std::string::npos)
        << "message \"" << e.what() << "\" does not name " << n;
  }
}

// direct SQL, for files the class would not write
void raw_sql(const std::string& file, const std::string& sql) {
  sqlite3* db = nullptr;
  ASSERT_EQ(sqlite3_open(file.c_str(), &db), SQLITE_OK);
  char* err = nullptr;
  const int rc = sqlite3_exec(db, sql.c_str(), nullptr, nullptr, &err);
  std::string msg = err ? err : "";
  sqlite3_free(err);
  sqlite3_close(db);
  ASSERT_EQ(rc, SQLITE_OK) << msg;
}

KeyParts sample_parts() {
  KeyParts k;
  k.deck_text = "* inv_1 delay bench\n.include sky130_fd_sc_hd__inv_1.spice\nXdut a y vpwr vgnd\n";
  k.point_state = "alter vslew=1.5e-11\nalter cload=5e-4\ntran 1p 4n";
  k.request = "delay A->Y rise 50%";
  k.option_set = "fast: reltol=1e-3 abstol=1e-12";
  k.ngspice_version = "ngspice-42 : Circuit level simulation program";
  k.kit_record = "sky130A 0fe599b2afb6708d281543108caf8310912f54af";
  k.code_hash = "0123456789abcdef0123456789abcdef";
  return k;
}

}  // namespace

// ---- ResultDb ----

TEST(ResultDb, PutGetRoundTrip) {
  TempDir d;
  ResultDb db(d.file("r.sqlite"));
  const Row r = sample_row("a");
  db.put(r);
  auto got = db.get(r.key);
  ASSERT_TRUE(got.has_value());
  expect_same(*got, r);
  EXPECT_EQ(db.path(), d.file("r.sqlite"));
}

TEST(ResultDb, PutReplacesTheRowOfTheSameKey) {
  TempDir d;
  ResultDb db(d.file("r.sqlite"));
  Row r = sample_row("a");
  db.put(r);
  r.values = "{\"tpd\":2e-10}";
  r.converged = false;
  db.put(r);
  auto got = db.get(r.key);
  ASSERT_TRUE(got.has_value());
  expect_same(*got, r);
  EXPECT_EQ(db.all().size(), 1u);
}

TEST(ResultDb, TextWithNulAndNewlinesRoundTrips) {
  TempDir d;
  ResultDb db(d.file("r.sqlite"));
  Row r = sample_row("a");
  r.run_id = std::string("run\0id\nx", 8);
  db.put(r);
  auto got = db.get(r.key);
  ASSERT_TRUE(got.has_value());
  EXPECT_EQ(got->run_id, r.run_id);
}

TEST(ResultDb, UnknownKeyIsNullopt) {
  TempDir d;
  ResultDb db(d.file("r.sqlite"));
  EXPECT_FALSE(db.get(xxh128_hex("never put")).has_value());
  db.put(sample_row("a"));
  EXPECT_FALSE(db.get(xxh128_hex("never put")).has_value());
  EXPECT_FALSE(db.get("").has_value());
}

TEST(ResultDb, ReopenReadsBack) {
  TempDir d;
  const std::string f = d.file("r.sqlite");
  const Row a = sample_row("a"), b = sample_row("b");
  {
    ResultDb db(f);
    db.put(a);
    db.put(b);
  }
  ResultDb db(f);
  auto ga = db.get(a.key), gb = db.get(b.key);
  ASSERT_TRUE(ga && gb);
  expect_same(*ga, a);
  expect_same(*gb, b);
  EXPECT_EQ(db.all().size(), 2u);
}

TEST(ResultDb, PutIsVisibleToASecondConnectionBeforeClose) {
  // second connection, writer still open
  TempDir d;
  const std::string f = d.file("r.sqlite");
  ResultDb writer(f);
  const Row a = sample_row("a");
  writer.put(a);
  ResultDb reader(f);
  auto got = reader.get(a.key);
  ASSERT_TRUE(got.has_value());
  expect_same(*got, a);
}

TEST(ResultDb, KilledWriterKeepsWhatItPut) {
  // child killed with SIGKILL before close
  TempDir d;
  const std::string f = d.file("r.sqlite");
  const Row a = sample_row("a"), b = sample_row("b");
  const pid_t pid = ::fork();
  ASSERT_GE(pid, 0);
  if (pid == 0) {
    try {
      ResultDb db(f);
      db.put(a);
      db.put(b);
    } catch (...) {
      ::_exit(3);
    }
    ::raise(SIGKILL);
    ::_exit(4);
  }
  int status = 0;
  ASSERT_EQ(::waitpid(pid, &status, 0), pid);
  ASSERT_TRUE(WIFSIGNALED(status) && WTERMSIG(status) == SIGKILL) << "child status " << status;
  ResultDb db(f);
  auto ga = db.get(a.key), gb = db.get(b.key);
  ASSERT_TRUE(ga && gb);
  expect_same(*ga, a);
  expect_same(*gb, b);
}

TEST(ResultDb, AllIsOrderedByKey) {
  TempDir d;
  ResultDb db(d.file("r.sqlite"));
  for (const char* t : {"c", "a", "b", "d"}) db.put(sample_row(t));
  const auto rows = db.all();
  ASSERT_EQ(rows.size(), 4u);
  for (size_t i = 1; i < rows.size(); ++i) EXPECT_LT(rows[i - 1].key, rows[i].key);
}

TEST(ResultDb, GarbledFileFailsNamingIt) {
  TempDir d;
  const std::string f = d.file("garbled.sqlite");
  write_file(f, "this is not a database, it is a line of text written into a .sqlite path\n"
                "and a second line so the file is longer than a page header.\n");
  expect_error_naming([&] { ResultDb db(f); }, {f});
}

TEST(ResultDb, UnwritablePathFailsNamingIt) {
  TempDir d;
  const std::string f = d.file("no-such-folder/r.sqlite");
  expect_error_naming([&] { ResultDb db(f); }, {f});
}

TEST(ResultDb, PathThatIsAFolderFailsNamingIt) {
  TempDir d;
  const std::string f = d.file("a-folder.sqlite");
  fs::create_directories(f);
  expect_error_naming([&] { ResultDb db(f); }, {f});
}

TEST(ResultDb, WrongTableLayoutFailsNamingIt) {
  TempDir d;
  const std::string f = d.file("other.sqlite");
  raw_sql(f, "CREATE TABLE results(key TEXT PRIMARY KEY, cell, corner)");
  expect_error_naming([&] { ResultDb db(f); }, {f});
}

TEST(ResultDb, NullFieldInStoredRowFailsNamingFile) {
  TempDir d;
  const std::string f = d.file("r.sqlite");
  const Row a = sample_row("a");
  { ResultDb db(f); db.put(a); }
  raw_sql(f, "UPDATE results SET vals = NULL");
  ResultDb db(f);
  expect_error_naming([&] { db.get(a.key); }, {f, a.key});
  expect_error_naming([&] { db.all(); }, {f});
}

TEST(ResultDb, ConvergedOutsideZeroOneFails) {
  TempDir d;
  const std::string f = d.file("r.sqlite");
  const Row a = sample_row("a");
  { ResultDb db(f); db.put(a); }
  raw_sql(f, "UPDATE results SET converged = 2");
  ResultDb db(f);
  expect_error_naming([&] { db.get(a.key); }, {f, a.key});
}

TEST(ResultDb, PutRejectsMalformedRows) {
  TempDir d;
  const std::string f = d.file("r.sqlite");
  ResultDb db(f);
  Row r = sample_row("a");
  // keys just past the 32-lowercase-hex rule
  Row k31 = r; k31.key = r.key.substr(0, 31);
  Row k33 = r; k33.key = r.key + "0";
  Row kup = r; kup.key = std::string(32, 'A');
  Row nan = r; nan.sim_seconds = std::nan("");
  Row neg = r; neg.sim_seconds = -1e-9;
  Row pt = r; pt.point = "{\"slew\":";
  Row vals = r; vals.values = "";
  for (const Row* bad : {&k31, &k33, &kup, &nan, &neg, &pt, &vals})
    expect_error_naming([&] { db.put(*bad); }, {f});
  EXPECT_TRUE(db.all().empty());
  Row zero = r; zero.sim_seconds = 0.0;  // the limit itself
  db.put(zero);
  EXPECT_EQ(db.all().size(), 1u);
}

// ---- merge ----

TEST(Merge, TwoFilesWithAnOverlap) {
  TempDir d;
  const std::string f1 = d.file("run/c1/results.sqlite"), f2 = d.file("run/c2/results.sqlite");
  fs::create_directories(fs::path(f1).parent_path());
  fs::create_directories(fs::path(f2).parent_path());
  const Row a = sample_row("a"), b = sample_row("b"), c = sample_row("c");
  Row b2 = b;
  b2.run_id = "another run";  // same result, another run
  b2.sim_seconds = 1.5;
  { ResultDb db(f1); db.put(a); db.put(b); }
  { ResultDb db(f2); db.put(b2); db.put(c); }
  const std::string out = d.file("results.sqlite");
  merge({f1, f2}, out);
  ResultDb m(out);
  const auto rows = m.all();
  ASSERT_EQ(rows.size(), 3u);
  auto ga = m.get(a.key), gb = m.get(b.key), gc = m.get(c.key);
  ASSERT_TRUE(ga && gb && gc);
  expect_same(*ga, a);
  expect_same(*gb, b);  // first file's row kept
  expect_same(*gc, c);
}

TEST(Merge, ReplacesALeftoverOutput) {
  TempDir d;
  const std::string f1 = d.file("in.sqlite"), out = d.file("out.sqlite");
  const Row a = sample_row("a"), old = sample_row("old");
  { ResultDb db(f1); db.put(a); }
  { ResultDb db(out); db.put(old); }
  merge({f1}, out);
  ResultDb m(out);
  EXPECT_FALSE(m.get(old.key).has_value());
  ASSERT_TRUE(m.get(a.key).has_value());
  EXPECT_EQ(m.all().size(), 1u);
  // no temporary file left
  for (const auto& e : fs::directory_iterator(d.path()))
    EXPECT_EQ(e.path().filename().string().find(".tmp-"), std::string::npos) << e.path();
}

TEST(Merge, ReplacesALeftoverFileThatIsNotADatabase) {
  TempDir d;
  const std::string f1 = d.file("in.sqlite"), out = d.file("out.sqlite");
  const Row a = sample_row("a");
  { ResultDb db(f1); db.put(a); }
  write_file(out, "leftover text\n");
  merge({f1}, out);
  ResultDb m(out);
  EXPECT_EQ(m.all().size(), 1u);
}

TEST(Merge, ConflictFailsNamingBothFiles) {
  TempDir d;
  const std::string f1 = d.file("one.sqlite"), f2 = d.file("two.sqlite"), out = d.file("out.sqlite");
  const Row a = sample_row("a");
  const Row a2 = sample_row("a", "{\"tpd\":1.26e-10}");
  ASSERT_EQ(a.key, a2.key);
  { ResultDb db(f1); db.put(a); }
  { ResultDb db(f2); db.put(a2); }
  expect_error_naming([&] { merge({f1, f2}, out); }, {f1, f2, a.key});
  EXPECT_FALSE(fs::exists(out));
  for (const auto& e : fs::directory_iterator(d.path()))
    EXPECT_EQ(e.path().filename().string().find(".tmp-"), std::string::npos) << e.path();
}

TEST(Merge, ConvergedFlagDifferenceIsAConflict) {
  TempDir d;
  const std::string f1 = d.file("one.sqlite"), f2 = d.file("two.sqlite"), out = d.file("out.sqlite");
  Row a = sample_row("a");
  { ResultDb db(f1); db.put(a); }
  a.converged = false;
  { ResultDb db(f2); db.put(a); }
  expect_error_naming([&] { merge({f1, f2}, out); }, {f1, f2});
}

TEST(Merge, MissingInputFailsNamingIt) {
  TempDir d;
  const std::string f1 = d.file("in.sqlite"), missing = d.file("missing.sqlite");
  { ResultDb db(f1); db.put(sample_row("a")); }
  expect_error_naming([&] { merge({f1, missing}, d.file("out.sqlite")); }, {missing});
  EXPECT_FALSE(fs::exists(missing));  // inputs not created
  EXPECT_FALSE(fs::exists(d.file("out.sqlite")));
}

TEST(Merge, GarbledInputFailsNamingIt) {
  TempDir d;
  const std::string f1 = d.file("in.sqlite"), bad = d.file("bad.sqlite");
  { ResultDb db(f1); db.put(sample_row("a")); }
  write_file(bad, "not a database at all, just text in a results file name\n");
  expect_error_naming([&] { merge({f1, bad}, d.file("out.sqlite")); }, {bad});
}

TEST(Merge, InputWithoutResultsTableFailsNamingIt) {
  TempDir d;
  const std::string f1 = d.file("empty.sqlite");
  raw_sql(f1, "CREATE TABLE other(x)");
  expect_error_naming([&] { merge({f1}, d.file("out.sqlite")); }, {f1});
}

TEST(Merge, NoInputsFails) {
  TempDir d;
  EXPECT_THROW(merge({}, d.file("out.sqlite")), std::runtime_error);
  EXPECT_FALSE(fs::exists(d.file("out.sqlite")));
}

TEST(Merge, UnwritableOutputFailsNamingIt) {
  TempDir d;
  const std::string f1 = d.file("in.sqlite"), out = d.file("no-such-folder/out.sqlite");
  { ResultDb db(f1); db.put(sample_row("a")); }
  expect_error_naming([&] { merge({f1}, out); }, {out});
}

// ---- cache key ----

TEST(CacheKey, IsThirtyTwoLowercaseHexDigits) {
  const std::string k = cache_key(sample_parts());
  ASSERT_EQ(k.size(), 32u);
  for (char c : k) EXPECT_TRUE((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f')) << k;
  EXPECT_EQ(k, cache_key(sample_parts()));  // same parts, same key
  EXPECT_EQ(k, xxh128_hex(key_text(sample_parts())));
}

TEST(CacheKey, XxhOfKnownInputs) {
  // xxHash's test vector: empty input, seed 0, high64 then low64
  EXPECT_EQ(xxh128_hex(""), "99aa06d3014798d86001c324468d497f");
  EXPECT_NE(xxh128_hex("a"), xxh128_hex("b"));
}

namespace {
void expect_field_changes_key(std::string KeyParts::*field) {
  const KeyParts base = sample_parts();
  KeyParts k = base;
  (k.*field) += "x";
  EXPECT_NE(cache_key(base), cache_key(k));
  KeyParts e = base;
  (e.*field).clear();
  EXPECT_NE(cache_key(base), cache_key(e));
}
}  // namespace

TEST(CacheKey, DeckTextChangesKey) { expect_field_changes_key(&KeyParts::deck_text); }
TEST(CacheKey, PointStateChangesKey) { expect_field_changes_key(&KeyParts::point_state); }
TEST(CacheKey, RequestChangesKey) { expect_field_changes_key(&KeyParts::request); }
TEST(CacheKey, OptionSetChangesKey) { expect_field_changes_key(&KeyParts::option_set); }
TEST(CacheKey, NgspiceVersionChangesKey) { expect_field_changes_key(&KeyParts::ngspice_version); }
TEST(CacheKey, KitRecordChangesKey) { expect_field_changes_key(&KeyParts::kit_record); }
TEST(CacheKey, CodeHashChangesKey) { expect_field_changes_key(&KeyParts::code_hash); }

TEST(CacheKey, OneCharacterChangeInPointStateChangesKey) {
  // another slew, one digit
  KeyParts a = sample_parts(), b = sample_parts();
  b.point_state = "alter vslew=2.5e-11\nalter cload=5e-4\ntran 1p 4n";
  EXPECT_NE(cache_key(a), cache_key(b));
}

TEST(CacheKey, MovingACharacterBetweenPartsChangesKey) {
  std::string KeyParts::*order[] = {&KeyParts::deck_text,  &KeyParts::point_state,
                                    &KeyParts::request,    &KeyParts::option_set,
                                    &KeyParts::ngspice_version, &KeyParts::kit_record,
                                    &KeyParts::code_hash};
  const KeyParts base = sample_parts();
  for (size_t i = 0; i + 1 < std::size(order); ++i) {
    // last character of part i to the front of part i+1
    KeyParts k = base;
    std::string& from = k.*order[i];
    std::string& to = k.*order[i + 1];
    ASSERT_FALSE(from.empty());
    to.insert(to.begin(), from.back());
    from.pop_back();
    EXPECT_NE(cache_key(base), cache_key(k)) << "part " << i;
    // first character of part i+1 to the end of part i
    KeyParts m = base;
    std::string& f2 = m.*order[i];
    std::string& t2 = m.*order[i + 1];
    f2.push_back(t2.front());
    t2.erase(t2.begin());
    EXPECT_NE(cache_key(base), cache_key(m)) << "part " << i;
  }
}

TEST(CacheKey, PartCannotForgeAnotherPartsLabel) {
  // part imitating the next part's label
  KeyParts a;
  a.deck_text = "x";
  a.point_state = "y";
  KeyParts b;
  b.deck_text = "x\npoint_state 1\ny";
  b.point_state = "";
  EXPECT_NE(key_text(a), key_text(b));
  EXPECT_NE(cache_key(a), cache_key(b));
}

TEST(CacheKey, BuiltCodeHashIsThirtyTwoHexDigits) {
  const std::string h = built_code_hash();
  ASSERT_EQ(h.size(), 32u);
  for (char c : h) EXPECT_TRUE((c >= '0' && c <= '9') || (c >= 'a' && c <= 'f')) << h;
}

// ---- hash_sources ----

namespace {
void make_tree(const fs::path& root) {
  write_file(root / "src/measure/measure.cpp", "double delay() { return 1.0; }\n");
  write_file(root / "src/measure/measure.h", "double delay();\n");
  write_file(root / "src/search/sub/search.cpp", "int bisect() { return 0; }\n");
  write_file(root / "templates/delay.sp", "* delay bench\n.tran 1p 4n\n");
  write_file(root / "unkeyed/readme.txt", "not in the hash\n");
}
const std::vector<std::string> kFolders = {"src/measure", "src/search", "templates"};
}  // namespace

TEST(HashSources, DoesNotDependOnTheTreesLocation) {
  TempDir d1, d2;
  make_tree(d1.path() / "copy-one");
  make_tree(d2.path() / "elsewhere/copy-two");
  const std::string h1 = hash_sources((d1.path() / "copy-one").string(), kFolders);
  const std::string h2 = hash_sources((d2.path() / "elsewhere/copy-two").string(), kFolders);
  EXPECT_EQ(h1.size(), 32u);
  EXPECT_EQ(h1, h2);
}

TEST(HashSources, ChangesWithAFilesContent) {
  TempDir d;
  make_tree(d.path());
  const std::string before = hash_sources(d.path().string(), kFolders);
  write_file(d.path() / "src/search/sub/search.cpp", "int bisect() { return 1; }\n");
  EXPECT_NE(before, hash_sources(d.path().string(), kFolders));
}

TEST(HashSources, ChangesWhenAFileIsRenamed) {
  TempDir d;
  make_tree(d.path());
  const std::string before = hash_sources(d.path().string(), kFolders);
  fs::rename(d.path() / "templates/delay.sp", d.path() / "templates/delay2.sp");
  EXPECT_NE(before, hash_sources(d.path().string(), kFolders));
}

TEST(HashSources, ChangesWhenAFileIsAdded) {
  TempDir d;
  make_tree(d.path());
  const std::string before = hash_sources(d.path().string(), kFolders);
  write_file(d.path() / "src/measure/extra.cpp", "");
  EXPECT_NE(before, hash_sources(d.path().string(), kFolders));
}

TEST(HashSources, IgnoresFoldersNotListed) {
  TempDir d;
  make_tree(d.path());
  const std::string before = hash_sources(d.path().string(), kFolders);
  write_file(d.path() / "unkeyed/readme.txt", "changed\n");
  EXPECT_EQ(before, hash_sources(d.path().string(), kFolders));
}

TEST(HashSources, MissingFolderThrows) {
  TempDir d;
  make_tree(d.path());
  EXPECT_THROW(hash_sources(d.path().string(), {"src/measure", "src/no-such-folder"}),
               std::runtime_error);
  EXPECT_THROW(hash_sources((d.path() / "no-such-root").string(), kFolders), std::runtime_error);
}

}  // namespace test_resultdb
