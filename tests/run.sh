#!/usr/bin/env bash
# The test command (README): a virtual environment of the checkout's own (.venv, not the
# machine's Python) with the package and its test dependencies, then pytest. pytest's temp
# folders (sample libraries, flow copies: about 1.3 GB) go to one folder removed at the end.
set -euo pipefail
cd "$(dirname "$0")/.."
venv=${DIALLOAD_VENV:-$PWD/.venv}
[ -x "$venv/bin/python" ] || python3 -m venv "$venv"
"$venv/bin/python" -m pip install -q -e '.[test]'
export PATH="$venv/bin:$PATH"
base=$(mktemp -d "${TMPDIR:-/tmp}/dialload-pytest.XXXXXX")
trap 'rm -rf "$base"' EXIT
"$venv/bin/python" -m pytest -v --durations=15 --basetemp="$base/t" -p no:cacheprovider "$@"
