#!/usr/bin/env bash
# signoff run on every configuration, with times and verdicts
set -uo pipefail
signoff=${SIGNOFF:-signoff}
mkdir -p build
status=0
verdicts=()

for config in "$@"; do
    name=$(basename "$config" .toml)
    echo "== signoff run $config"

    # run it and keep its output for the verdict
    TIMEFORMAT="%R %U %S"
    { time "$signoff" run "$config" 2>&1 | tee "build/signoff-$name.txt"; } 2>build/signoff-time
    code=${PIPESTATUS[0]}
    read -r wall user sys < build/signoff-time
    awk -v c="$config" -v w="$wall" -v u="$user" -v s="$sys" \
        'BEGIN { printf "time %s: wall %.0f s, %.2f core-minutes\n", c, w, (u + s) / 60 }'

    # take signoff's last verdict line; a run without one failed
    verdict=$(grep -Eo '^SIGNOFF [A-Z]+' "build/signoff-$name.txt" | tail -1)
    case "$verdict" in
        "SIGNOFF PASS"*) note="signed off" ;;
        "SIGNOFF OPEN"*) note="not signed off, every failing item is listed in signoff/pending" ;;
        "") verdict="no verdict"; note="signoff exited with status $code"; status=1 ;;
        *) note="not signed off, signoff exited with status $code"; status=1 ;;
    esac
    [ "$code" -eq 0 ] || status=1
    verdicts+=("verdict of $config: $verdict, $note")
done

# one line per configuration, so the last line never reads as the verdict of all
echo "== verdicts"
printf '%s\n' "${verdicts[@]}"
exit $status
