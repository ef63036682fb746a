#!/usr/bin/env bash
# ==============================================================================
# assemble.sh
# View kit folder from the committed views
# ==============================================================================
# usage: assemble.sh BIN OUT, from the project's root
set -euo pipefail

bin=$1
kit=$2
fail() { echo "kit: $*" >&2; exit 1; }
for file in views/lufrel.ibs views/lufrel_tx.ami views/ibis/package.txt views/kit/README.txt \
            "$bin/liblufrel_tx_ami.so" "$bin/lufrel-kit"; do
    [ -f "$file" ] || fail "$file is missing"
done
rm -rf "$kit"
mkdir -p "$kit"

# model files under the names that the IBIS file gives them
read -r -a named <<< "$(awk '$1 == "Executable" && $2 == "Linux_gcc_64" { print $3, $4 }' views/lufrel.ibs)"
[ ${#named[@]} -eq 2 ] || fail "views/lufrel.ibs names no single Linux_gcc_64 library"
cp "$bin/liblufrel_tx_ami.so" "$kit/${named[0]}"
cp views/lufrel_tx.ami "$kit/${named[1]}"
cp views/lufrel.ibs "$kit/"

# package and text
"$bin/lufrel-kit" package --elements views/ibis/package.txt --out "$kit/lufrel_package.s4p" > /dev/null
commit=$(git log -1 --format='%h of %cs' -- views/lufrel.ibs)
git diff --quiet HEAD -- views/lufrel.ibs || commit="$commit, with changes not committed"
"$bin/lufrel-kit" readme --template views/kit/README.txt --ibs views/lufrel.ibs --ibs-commit "$commit" \
    --ami views/lufrel_tx.ami --elements views/ibis/package.txt --out "$kit/README.txt" > /dev/null
