#!/usr/bin/env bash
# Installs what a fresh `chip` machine lacks for Weldry. Idempotent; quiet when all is there.
set -e
need=()
# tclsh reading a script from stdin exits 0 even when a command fails: test with catch/exit
have_tcl_pkg() { echo "exit [catch {package require $1}]" | tclsh >/dev/null 2>&1; }
have_tcl_pkg json || need+=(tcllib)
# `tests/setup.sh reports` (make setup-reports): also what the design reports use (gnuplot
# draws reports/kit_leakage.png for make kit-compare); CI and the cell flow do not need it
if [ "${1:-}" = reports ]; then command -v gnuplot >/dev/null || need+=(gnuplot-nox); fi
[ -f tests/setup_more.sh ] && . tests/setup_more.sh
if [ ${#need[@]} -gt 0 ]; then
    echo "setup: installing ${need[*]}"
    if [ "$(id -u)" = 0 ]; then SUDO=; else SUDO=sudo; fi
    $SUDO apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${need[@]}" >/dev/null
fi
have_tcl_pkg json || { echo "setup: Tcl package json still missing after install" >&2; exit 1; }
if [ "${1:-}" = reports ]; then command -v gnuplot >/dev/null || { echo "setup: gnuplot still missing after install" >&2; exit 1; }; fi
# klayout/*.py run under python3 with the klayout module (the application's start-up is 4 s a call)
have_py_klayout() { python3 -c "import klayout.db, klayout.lay, klayout.rdb" >/dev/null 2>&1; }
if ! have_py_klayout; then
    echo "setup: installing the klayout Python module (pip)"
    python3 -m pip install --quiet klayout >/dev/null || true
fi
have_py_klayout || { echo "setup: python3 cannot import the klayout module (pip install klayout)" >&2; exit 1; }
echo "setup: ok"
