# ==============================================================================
# stages.sh : wall and core time of each stage of a run, for .ci/run
# ==============================================================================
# stage NAME COMMAND... runs the command and adds a line to stage_lines with
# its wall time and the core time (user and system) of all the processes it
# ran, and the same as {NAME} WALL CORE to stage_records, which
# harness/run_record.tcl reads. A stage returns its command's status, so a
# failed build stops the run and a failed sign-off is seen by its caller.

stage_lines=()
stage_records=()
cpu_file=$(mktemp)

# Core seconds of this shell's finished children, in $cpu. times must run in
# this shell, not in a subshell, to see them.
children_cpu() {
    times > "$cpu_file"
    cpu=$(tail -n 1 "$cpu_file" | awk '
        NF != 2 { exit 1 }
        { total = 0
          for (i = 1; i <= 2; i++) {
              if ($i !~ /^[0-9]+m[0-9.]+s$/) exit 1
              split($i, part, /[ms]/)
              total += part[1] * 60 + part[2]
          }
          printf "%.0f\n", total }') || { echo "stages.sh: cannot read times: $(cat "$cpu_file")" >&2; return 1; }
}

stage() {
    local name=$1 status=0 begin cpu_begin
    shift
    begin=$(date +%s)
    children_cpu
    cpu_begin=$cpu
    echo "==== $name"
    "$@" || status=$?
    children_cpu
    local wall=$(( $(date +%s) - begin )) core=$(( cpu - cpu_begin ))
    stage_lines+=("$(printf '%-28s %5d s %7d core-s' "$name" $wall $core)")
    stage_records+=("{$name} $wall $core")
    return $status
}
