#!/usr/bin/env bash
# The test command (README): installs the package and its test dependencies, runs pytest.
set -euo pipefail
cd "$(dirname "$0")/.."
python3 -m pip install -q -e '.[test]'
python3 -m pytest -v --durations=15 "$@"
