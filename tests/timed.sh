#!/usr/bin/env bash
# Time one CI step
set -u
name=$1
shift

# Print wall, user and system seconds of the step and all its children
TIMEFORMAT="time of $name: %R s wall, %U s user, %S s system"
time "$@"
