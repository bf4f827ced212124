#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
export PIP_DISABLE_PIP_VERSION_CHECK=1

# python3 on PATH may be a pyenv shim, which needs HOME, so real interpreters are tried first
find_python() {
    local candidate
    for candidate in \
        $(ls -d "${PYENV_ROOT:-/root/.pyenv}"/versions/3.11*/bin/python3.11 /root/.pyenv/versions/3.11*/bin/python3.11 2>/dev/null | sort -rV) \
        /usr/local/bin/python3.11 /usr/bin/python3.11 "$(command -v python3.11 || true)"; do
        [ -n "$candidate" ] && [ -x "$candidate" ] || continue
        if "$candidate" --version 2>&1 | grep -q '^Python 3\.11\.'; then
            echo "$candidate"
            return
        fi
    done
    echo "venv: no working Python 3.11 interpreter found in pyenv's versions or on PATH" >&2
    exit 1
}

if [ ! -x .venv/bin/python ]; then
    python=$(find_python)
    echo "venv: creating .venv with $python"
    "$python" -m venv .venv
fi
.venv/bin/python -m pip install -q -c requirements.lock -e .
touch .venv/installed
