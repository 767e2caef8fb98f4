#!/bin/sh
# Prints the commit, then each bench, cell, measurement or configuration file that differs from
# it, with the hash of its contents. Given the start's record, it also lists every file named
# there or changed by a commit since, so that a change made during the runs shows.
set -e
paths="benches cells measure signoff"

git rev-parse --short HEAD
{
  git status --porcelain -- $paths | cut -c4-
  if [ -n "$1" ]; then
    sed 1d "$1" | cut -d' ' -f2
    git diff --name-only "$(head -n 1 "$1")" HEAD -- $paths
  fi
} | sort -u | while read -r name; do
  flag=$(git status --porcelain -- "$name" | cut -c1-2 | tr -d ' ')
  echo "${flag:-=} $name $(git hash-object "$name" 2>/dev/null || echo deleted)"
done
