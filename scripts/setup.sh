#!/usr/bin/env bash
# Installs what the make targets use and a fresh machine lacks: make and GNU time from Debian, and the Python
# packages. Each is installed only when missing, so the targets can call this every time.
set -euo pipefail

# DEBIAN PACKAGES
missing=()
command -v make >/dev/null || missing+=(make)
[ -x /usr/bin/time ] || missing+=(time)
if [ "${#missing[@]}" -gt 0 ]; then
  sudo=""
  [ "$(id -u)" = 0 ] || sudo="sudo"
  $sudo apt-get update -qq
  $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# PYTHON PACKAGES
if ! python3 - <<'CHECK' 2>/dev/null; then
import importlib.metadata as metadata
import numpy
assert metadata.version("gdstk") == "1.0.3"
assert metadata.version("matplotlib") == "3.11.2"
CHECK
  python3 -m pip install --quiet --disable-pip-version-check numpy gdstk==1.0.3 matplotlib==3.11.2
fi
