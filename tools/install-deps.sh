#!/usr/bin/env bash
# Installs the Debian packages DECOR builds with, only those missing.
set -euo pipefail
pkgs="cmake ninja-build g++ pkg-config libeigen3-dev libgtest-dev libtomlplusplus-dev libsqlite3-dev libssl-dev
      libcli11-dev libfmt-dev libxxhash-dev nlohmann-json3-dev sqlite3 util-linux ccache gnuplot-nox python3"
missing=""
for p in $pkgs; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing="$missing $p"
done
if [ -n "$missing" ]; then
  SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"
  echo "installing:$missing"
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq --no-install-recommends $missing >/dev/null
fi
# Tools that are not Debian packages come with this kind of machine: libngspice 45 (the machine's
# own build, the one signoff simulates with), OpenSTA (sta), Yosys, the sky130A kit, signoff.
for tool in ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool (not a Debian package): $tool" >&2; exit 1; }
done
pkg-config --exists ngspice || { echo "missing libngspice (pkg-config ngspice)" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" ] || {
  echo "missing the sky130A kit under \$PDK_ROOT" >&2; exit 1; }
