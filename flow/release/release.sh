#!/bin/sh
# make release VERSION=x.y.z: cut a version tag. Refuses (exit 1) while the unmet-figures list
# (reports/unmet.csv) holds a row, while the tree is not clean, or while CHANGELOG.md has no
# section for the version. Exit 2 on bad input.
set -u
cd "$(dirname "$0")/../.."
V=${1:-}
case "$V" in
  [0-9]*.[0-9]*.[0-9]*) ;;
  *) echo "release: error: VERSION must be x.y.z (make release VERSION=0.1.0), got '$V'" >&2; exit 2 ;;
esac
python3 flow/release/unmet.py --empty || { echo "release: refused: the unmet-figures list is not empty (reports/unmet.md)" >&2; exit 1; }
[ -z "$(git status --porcelain)" ] || { echo "release: refused: the work tree is not clean" >&2; exit 1; }
grep -q "^## $V\b" CHANGELOG.md 2>/dev/null || { echo "release: refused: CHANGELOG.md has no '## $V' section" >&2; exit 1; }
git tag -a "v$V" -m "etchphase $V" && echo "release: tagged v$V"
