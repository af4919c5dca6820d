#!/usr/bin/env bash
# Installs what a fresh `chip` machine lacks for Weldry. Idempotent; quiet when all is there.
set -e
need=()
echo 'package require json' | tclsh >/dev/null 2>&1 || need+=(tcllib)
[ -f tests/setup_more.sh ] && . tests/setup_more.sh
if [ ${#need[@]} -gt 0 ]; then
    echo "setup: installing ${need[*]}"
    if [ "$(id -u)" = 0 ]; then SUDO=; else SUDO=sudo; fi
    $SUDO apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${need[@]}" >/dev/null
fi
echo "setup: ok"
