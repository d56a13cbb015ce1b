#!/usr/bin/env bash
# Copy the reference documents (the user's mission, the seed paper, the measured notes) from the
# workplace's shared folder into the project's shared/, byte for byte, and write a one-page index.
# Nothing is retyped or summarised: the index quotes each file's first non-empty line.
# Usage: tools/copy_shared.sh [SRC]   (SRC defaults to ../shared beside the checkout)
set -euo pipefail
cd "$(dirname "$0")/.."
src=${1:-../shared}
[ -d "$src" ] || { echo "no reference folder at $src"; exit 1; }
mkdir -p shared
files=()
for f in "$src"/MISSION.md "$src"/seeds/* "$src"/notes/*; do
  [ -f "$f" ] || continue
  rel=${f#"$src"/}
  mkdir -p "shared/$(dirname "$rel")"
  cp "$f" "shared/$rel"
  files+=("$rel")
done
{
  echo "# Reference documents (index)"
  echo
  echo "Copied byte for byte from the workplace's shared folder by \`tools/copy_shared.sh\` (\`make shared\`);"
  echo "the title column is each file's first non-empty line, quoted as it stands."
  echo
  echo "| file | bytes | sha256 (first 12) | first line |"
  echo "|---|---|---|---|"
  for rel in "${files[@]}"; do
    first=$(grep -m1 -v '^[[:space:]]*$' "shared/$rel" | cut -c1-100 | sed 's/|/\\|/g')
    echo "| [$rel]($rel) | $(wc -c < "shared/$rel") | $(sha256sum "shared/$rel" | cut -c1-12) | $first |"
  done
} > shared/INDEX.md
echo "copied ${#files[@]} documents into shared/ (index: shared/INDEX.md)"
