#!/usr/bin/env bash
# Set-up of a fresh machine and of CI: `make setup`, which `make` and `make test` run first.
#
#   setup.sh [--dry-run] [--debian-list FILE] [STEP...]
#
# Steps (default: all four, in this order):
#   debian  the packages of flow/ci/debian.txt that dpkg does not list as installed: apt-get update
#           once, then apt-get install -y by name (sudo -n when not root). When nothing is missing,
#           apt-get is not called at all.
#   tools   what the image ships and this script does not install: klayout, magic, netgen, ngspice,
#           openroad, sta, yosys, iverilog/vvp on PATH; python3 3.11 or newer; a cargo that runs; the
#           kit ($PDK_ROOT/ihp-sg13g2, whatever $PDK says) with its DRC/LVS scripts, ngspice models and
#           Magic start-up file; ORFS ($FLOW_HOME, default /opt/orfs/flow); $PYTHON_EXE with the
#           klayout module. Everything missing is named on ONE line on stderr, exit 2.
#   venv    build/venv with pip's flow/requirements.txt (matplotlib), redone when that file changed
#   crates  cargo fetch --locked (crates.io, into $CARGO_HOME, by default $HOME/.cargo)
# --dry-run: print what debian, venv and crates would install or run, and change nothing.
# Exit 0 set up; 2 bad input or a missing tool (one line on stderr); 1 an install that failed.
set -u

die() { printf 'setup: %s\n' "$*" >&2; exit 2; }
fail() { printf 'setup: %s\n' "$*" >&2; exit 1; }

TOOLS="klayout magic netgen ngspice openroad sta yosys iverilog vvp"
KIT_FILES="libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py
libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/magic/ihp-sg13g2.magicrc"

here=${BASH_SOURCE[0]%/*}
[ "$here" = "${BASH_SOURCE[0]}" ] && here=.
ROOT=$(cd "$here/../.." && pwd) || die "cannot find the repository from $0"

DRY=0
LIST=$ROOT/flow/ci/debian.txt
STEPS=()
while [ $# -gt 0 ]; do
  case $1 in
    --dry-run) DRY=1 ;;
    --debian-list)
      [ $# -ge 2 ] && [ -n "$2" ] || die "--debian-list needs a file"
      LIST=$2; shift ;;
    -h|--help) sed -n '2,/^set -u/p' "${BASH_SOURCE[0]}" | sed '$d; s/^# \{0,1\}//'; exit 0 ;;
    debian|tools|venv|crates) STEPS+=("$1") ;;
    *) die "unknown argument '$1' (steps: debian tools venv crates; options: --dry-run, --debian-list FILE)" ;;
  esac
  shift
done
[ ${#STEPS[@]} -gt 0 ] || STEPS=(debian tools venv crates)
case $LIST in /*) ;; *) LIST=$PWD/$LIST ;; esac
cd "$ROOT" || die "cannot enter $ROOT"

step_debian() {
  [ -f "$LIST" ] || die "$LIST: no such file (the Debian package list)"
  local n=0 total=0 line name rest missing=()
  while IFS= read -r line || [ -n "$line" ]; do
    n=$((n + 1))
    read -r name rest <<< "${line%%#*}"
    [ -n "$name" ] || continue
    [ -z "$rest" ] || die "$LIST:$n: one package a line, not '$name $rest'"
    [[ $name =~ ^[a-z0-9][a-z0-9+.-]+$ ]] || die "$LIST:$n: '$name' is no Debian package name"
    total=$((total + 1))
    command -v dpkg-query > /dev/null || die "dpkg-query not found: this is no Debian machine (install the packages of $LIST by hand)"
    [ "$(dpkg-query -W -f='${db:Status-Status}' "$name" 2> /dev/null)" = installed ] || missing+=("$name")
  done < "$LIST"
  [ "$total" -gt 0 ] || die "$LIST: no package named"
  if [ ${#missing[@]} -eq 0 ]; then
    echo "debian: the $total packages of ${LIST#"$ROOT"/} are installed: nothing to install"
    return
  fi
  if [ $DRY = 1 ]; then
    echo "debian: would run apt-get update, then apt-get install -y ${missing[*]}"
    return
  fi
  local sudo=()
  if [ "$EUID" -ne 0 ]; then
    command -v sudo > /dev/null && sudo -n true 2> /dev/null ||
      die "Debian packages missing: ${missing[*]}; not root and no sudo: run apt-get install -y ${missing[*]} as root"
    sudo=(sudo -n)
  fi
  echo "debian: installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  "${sudo[@]}" apt-get update -q < /dev/null || fail "apt-get update failed"
  "${sudo[@]}" apt-get install -y -q "${missing[@]}" < /dev/null || fail "apt-get install -y ${missing[*]} failed"
  local still=()
  for name in "${missing[@]}"; do
    [ "$(dpkg-query -W -f='${db:Status-Status}' "$name" 2> /dev/null)" = installed ] || still+=("$name")
  done
  [ ${#still[@]} -eq 0 ] || fail "apt-get exited 0 but dpkg does not list as installed: ${still[*]}"
}

step_tools() {
  local miss=() t kit fh pe f
  for t in $TOOLS; do
    command -v "$t" > /dev/null || miss+=("$t (not on PATH)")
  done
  if ! command -v python3 > /dev/null; then
    miss+=("python3 (not on PATH)")
  elif ! python3 -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2> /dev/null; then
    miss+=("python3 3.11 or newer (the python3 on PATH is older or does not run)")
  fi
  if ! command -v cargo > /dev/null; then
    miss+=("cargo (not on PATH)")
  elif ! cargo --version > /dev/null 2>&1; then
    miss+=("a cargo that runs (the one on PATH fails; with rustup and an empty HOME, set RUSTUP_HOME)")
  fi
  kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
  if [ ! -d "$kit" ]; then
    miss+=("the kit ihp-sg13g2 (no folder $kit; set PDK_ROOT)")
  else
    for f in $KIT_FILES; do
      [ -f "$kit/$f" ] || miss+=("the kit's ${f##*/} (no $kit/$f)")
    done
  fi
  fh=${FLOW_HOME:-/opt/orfs/flow}
  [ -f "$fh/Makefile" ] && [ -d "$fh/platforms/ihp-sg13g2" ] ||
    miss+=("ORFS, OpenROAD-flow-scripts (FLOW_HOME=$fh has no Makefile and platforms/ihp-sg13g2)")
  pe=${PYTHON_EXE:-/opt/eda/bin/python3}
  if ! command -v "$pe" > /dev/null; then
    miss+=("PYTHON_EXE $pe (no such program)")
  elif ! "$pe" -c 'import klayout.db' 2> /dev/null; then
    miss+=("the klayout module under PYTHON_EXE=$pe")
  fi
  if [ ${#miss[@]} -gt 0 ]; then
    local line=${miss[0]}
    for f in "${miss[@]:1}"; do line+="; $f"; done
    die "missing: $line"
  fi
  echo "tools: ${TOOLS// /, }, python3, cargo, the kit ($kit), ORFS ($fh), klayout under $pe: present"
}

step_venv() {
  local v=build/venv req=flow/requirements.txt
  if [ -x $v/bin/python ] && cmp -s $req $v/requirements.txt; then
    echo "venv: $v current with $req"
    return
  fi
  if [ $DRY = 1 ]; then
    echo "venv: would run python3 -m venv $v, then $v/bin/pip install -r $req"
    return
  fi
  rm -f $v/requirements.txt
  python3 -m venv $v || fail "python3 -m venv $v failed (Debian: the python3-venv package)"
  $v/bin/pip install -q -r $req || fail "$v/bin/pip install -r $req failed"
  cp $req $v/requirements.txt
  echo "venv: $v made with $req"
}

step_crates() {
  if [ $DRY = 1 ]; then
    echo "crates: would run cargo fetch --locked"
    return
  fi
  cargo fetch --locked --quiet || fail "cargo fetch --locked failed"
  echo "crates: fetched (Cargo.lock)"
}

for s in "${STEPS[@]}"; do
  "step_$s"
done
