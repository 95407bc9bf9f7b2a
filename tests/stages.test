# ==============================================================================
# stages.test : wall and core time of a stage (harness/stages.sh)
# ==============================================================================
# Two processes that each spend 2 s of CPU make a stage of 4 core-s, and a
# stage that sleeps 2 s takes 2 s of wall time and no core time, which
# catches a factor of 2 and wall time swapped with core time. Core time does
# not depend on how busy the machine is. A garbled reading of times must fail.

source [file join [file dirname [info script]] lib.tcl]

set stages [file join $check::root harness stages.sh]
set busy   {python3 -c "import time
while time.process_time() < 2: pass"}

proc run_stages {body} {
    return [check::run bash -c "set -euo pipefail; source [list $::stages]; $body"]
}

proc stage_line {output name} {
    if {![regexp -line "^$name\\s+(\\d+) s\\s+(\\d+) core-s$" $output -> wall core]} {
        check::fail "no stage line for $name in: $output"
    }
    return [list $wall $core]
}

check::case two_processes_side_by_side {
    lassign [run_stages "stage pair bash -c '$busy & $busy & wait'; printf '%s\\n' \"\${stage_lines\[@\]}\""] code output
    check::expect {$code == 0} "the stage failed: $output"
    lassign [stage_line $output pair] wall core
    check::expect {$core >= 4 && $core <= 5} "core time is $core s, 4 expected"
}

check::case sleep_is_wall_time {
    lassign [run_stages "stage sleeper sleep 2; printf '%s\\n' \"\${stage_lines\[@\]}\""] code output
    check::expect {$code == 0} "the stage failed: $output"
    lassign [stage_line $output sleeper] wall core
    check::expect {$wall >= 2 && $wall <= 3} "wall time is $wall s, 2 expected"
    check::expect {$core == 0} "core time is $core s, 0 expected"
}

check::case one_process {
    lassign [run_stages "stage single bash -c '$busy'; printf '%s\\n' \"\${stage_lines\[@\]}\""] code output
    check::expect {$code == 0} "the stage failed: $output"
    lassign [stage_line $output single] wall core
    check::expect {$core >= 2 && $core <= 3} "core time is $core s, 2 expected"
}

check::case failed_command_keeps_status {
    lassign [run_stages "stage broken false || echo status \$?; printf '%s\\n' \"\${stage_lines\[@\]}\""] code output
    check::expect {[regexp -line {^status 1$} $output]} "the stage's status was lost: $output"
    stage_line $output broken
}

check::case garbled_times_fails {
    lassign [run_stages "times() { echo 'no reading'; }; stage garbled true; echo reached"] code output
    check::expect {$code != 0} "a garbled times reading passed: $output"
    check::expect {[string match "*cannot read times*" $output]} "message was: $output"
    check::expect {![string match "*reached*" $output]} "the run went on: $output"
}
