# bash's times gives the user and system CPU of this shell and of every process that it has waited
# for, so the CPU of a stage is the growth of that sum over the stage. times must run in this shell,
# not in a command substitution, whose subshell has waited for nothing.
cpu_file=$(mktemp)

# sets cpu_total to the core-seconds used so far
read_cpu() {
    times > "$cpu_file"
    cpu_total=$(awk '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); sum += part[1] * 60 + part[2] } }
                     END { if (NR != 2) exit 1; printf "%.1f", sum }' "$cpu_file")
}

stage() {
    local now line
    now=$(date +%s)
    read_cpu
    line=$(awk -v name="$1" -v wall=$((now - stage_start)) -v cpu="$cpu_total" -v before="$stage_cpu" \
        'BEGIN { printf "%-48s %6d s wall %8.0f core-seconds", name, wall, cpu - before }')
    echo "=== stage time: $line"
    summary+=("$line")
    stage_start=$now
    stage_cpu=$cpu_total
}
