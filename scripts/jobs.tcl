# Number of sign-off runs to start at once, for `signoff run -j`.

# A whole-macro run peaks near 3.6 GB. Memory, not cores, bounds the number
# of runs: eight such runs on 8 cores need 28 GB.
set run_gb 3.6
set budget_gb 20.0

# Runs here share one 8 MB cache and the memory bus. A column run cost 63 s of
# CPU with four runs at once and 73 s with five, so more runs buy little time.
set most_runs 4

proc fail {message} {
    puts stderr "jobs: $message"
    exit 1
}

if {[catch {open /proc/meminfo r} channel]} { fail "cannot read /proc/meminfo" }
set text [read $channel]
close $channel
if {![regexp -line {^MemAvailable:\s+(\d+) kB$} $text -> available_kb]} {
    fail "no MemAvailable line in /proc/meminfo"
}
if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} { fail "nproc failed" }

set by_memory [expr {int($available_kb / 1048576.0 / $run_gb)}]
set by_budget [expr {int($budget_gb / $run_gb)}]
set jobs [expr {min($cores, $by_memory, $by_budget, $most_runs)}]
if {$jobs < 1} { fail "[format %.1f [expr {$available_kb / 1048576.0}]] GB available, less than one run's $run_gb GB" }
puts $jobs
