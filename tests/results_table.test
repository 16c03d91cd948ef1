package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root scripts doc results_table.tcl]
source [file join $test_dir cases synth.tcl]

set case [file join $test_dir cases results_table]
set scratch [synth::scratch_dir results_table]

# A copy of the case with one file replaced by the given text
proc edited_case {name file text} {
    set dir [file join $::scratch $name]
    file delete -force $dir
    file copy $::case $dir
    synth::write_text [file join $dir $file] $text
    return $dir
}

# TABLE

test table-1.1 {gives each row its worst value at each corner and its status} -body {
    results::table $case {tt ss_cold ff_hot} [list [file join $case config.toml]]
} -result [join {
    {| row | parameter | limit | tt | ss_cold | ff_hot | status |}
    {| --- | --- | --- | --- | --- | --- | --- |}
    {| gain | Gain | at least 40.0 dB | 48.25 | 41 | 60 | pass |}
    {| ripple | Ripple | at most 1.0 dB | 0.5 | - | 1.25 | open, out of reach |}
    {| f0 | Centre frequency | 26.0 to 54.0 Hz | 36 | 27 | 53 | pass |}
    {| spread | Offset, mean and 3 sigma | -12.0 to 12.0 mV | 8.75 | - | - | pass |}
    {| power | Power | at most 1.2 uW (stretch) | 0.05 | - | - | stretch |}
} \n]

test table-1.2 {gives the same rows as an rst list-table} -body {
    results::list_table $case {tt ss_cold} [list [file join $case config.toml]]
} -result [join {
    {.. list-table::}
    {   :header-rows: 1}
    {}
    {   * - row}
    {     - parameter}
    {     - limit}
    {     - tt}
    {     - ss_cold}
    {     - status}
    {   * - gain}
    {     - Gain}
    {     - at least 40.0 dB}
    {     - 48.25}
    {     - 41}
    {     - pass}
    {   * - ripple}
    {     - Ripple}
    {     - at most 1.0 dB}
    {     - 0.5}
    {     - -}
    {     - open, out of reach}
    {   * - f0}
    {     - Centre frequency}
    {     - 26.0 to 54.0 Hz}
    {     - 36}
    {     - 27}
    {     - pass}
    {   * - spread}
    {     - Offset, mean and 3 sigma}
    {     - -12.0 to 12.0 mV}
    {     - 8.75}
    {     - -}
    {     - pass}
    {   * - power}
    {     - Power}
    {     - at most 1.2 uW (stretch)}
    {     - 0.05}
    {     - -}
    {     - stretch}
} \n]

# ROW NAMES

# Two rows with one title, as function_typ and function have, stay apart only
# by their names
proc shared_title_case {} {
    set text [synth::read_text [file join $::case config.toml]]
    set text [string map {{about = "Ripple"} {about = "Gain"}} $text]
    set dir [edited_case shared_title config.toml $text]
    return [file join $dir config.toml]
}

test names-1.1 {the Markdown table names each row first, in the configuration's order} -body {
    set lines [split [results::table $case {tt ss_cold ff_hot} [list [shared_title_case]]] \n]
    lmap line [lrange $lines 2 end] {string trim [lindex [split $line |] 1]}
} -result {gain ripple f0 spread power}

test names-1.2 {the rst list-table names each row first, in the configuration's order} -body {
    set lines [split [results::list_table $case {tt ss_cold ff_hot} [list [shared_title_case]]] \n]
    lmap line [lrange [lsearch -all -inline -glob $lines {   \* - *}] 1 end] {string range $line 7 end}
} -result {gain ripple f0 spread power}

test names-1.3 {both tables head the name column as row} -body {
    set config [list [file join $case config.toml]]
    list [lindex [split [results::table $case {tt} $config] \n] 0] \
        [lrange [split [results::list_table $case {tt} $config] \n] 3 4]
} -result {{| row | parameter | limit | tt | status |} {{   * - row} {     - parameter}}}

# WORST OF

test worst-1.1 {a lone min takes the least value, in both orders} -body {
    set row {name gain min 40.0 stretch 0}
    list [results::worst $row {52.5 48.25}] [results::worst $row {48.25 52.5}]
} -result {48.25 48.25}

test worst-1.2 {a lone max takes the greatest value, in both orders} -body {
    set row {name ripple max 1.0 stretch 0}
    list [results::worst $row {0.25 0.5}] [results::worst $row {0.5 0.25}]
} -result {0.5 0.5}

test worst-1.3 {a band takes the value furthest from its middle, in both orders} -body {
    set row {name f0 min 26.0 max 54.0 stretch 0}
    list [results::worst $row {27.0 48.0}] [results::worst $row {48.0 27.0}] \
        [results::worst $row {52.0 31.0}] [results::worst $row {31.0 52.0}]
} -result {27.0 27.0 52.0 52.0}

# BROKEN INPUTS

test broken-1.1 {a missing report fails} -body {
    set dir [edited_case no_report report.json {}]
    file delete [file join $dir report.json]
    results::table $dir {tt} [list [file join $case config.toml]]
} -returnCodes error -match glob -result "*report.json: file not found"

test broken-1.2 {a report without a spec check fails} -body {
    set dir [edited_case no_spec report.json "{\"checks\": {\"lock\": {\"status\": \"pass\", \"items\": \[\]}}}\n"]
    results::table $dir {tt} [list [file join $case config.toml]]
} -returnCodes error -match glob -result "*report.json: no spec check"

test broken-1.3 {a values file cut inside a line fails} -body {
    set dir [edited_case cut spec/values.csv "row,where,value,unit,netlist\ngain,tt,52.5,dB,layout\ngain,ss_c\n"]
    results::table $dir {tt} [list [file join $case config.toml]]
} -returnCodes error -match glob -result "*values.csv: unparsed line \"gain,ss_c\""

test broken-1.4 {a value that is not a number fails} -body {
    set dir [edited_case nan spec/values.csv "row,where,value,unit,netlist\ngain,tt,nan,dB,layout\n"]
    results::table $dir {tt} [list [file join $case config.toml]]
} -returnCodes error -match glob -result "*value \"nan\" of row gain is not a number"

test broken-1.5 {a values file with another header fails} -body {
    set dir [edited_case header spec/values.csv "row,value\ngain,52.5\n"]
    results::table $dir {tt} [list [file join $case config.toml]]
} -returnCodes error -match glob -result "*unexpected header \"row,value\""

test broken-1.6 {a row with a limit but no status fails} -body {
    set dir [edited_case status report.json "{\"checks\": {\"spec\": {\"status\": \"pass\", \"items\": \[\]}}}\n"]
    results::table $dir {tt} [list [file join $case config.toml]]
} -returnCodes error -result "row gain has no status in the report"

test broken-1.7 {a missing configuration fails} -body {
    results::table $case {tt} [list [file join $case no_such.toml]]
} -returnCodes error -match glob -result "*no_such.toml: file not found"

# ROWS WITH AND WITHOUT A LIMIT

# The case with one more row, a stretch row without a limit that reads the
# gain's figure
proc unlimited_case {} {
    set dir [file join $::scratch unlimited]
    file delete -force $dir
    file copy $::case $dir
    set config [file join $dir config.toml]
    set channel [open $config a]
    puts $channel "\n\[\[spec\]\]\nname = \"gain_alone\"\nabout = \"Gain alone\"\nfigure = \"ac.gain_db\"\nunit = \"dB\"\nstretch = true"
    close $channel
    set values [file join $dir spec values.csv]
    set channel [open $values a]
    puts $channel "gain_alone,tt,48.25,dB,extracted"
    close $channel
    return $dir
}

test which-1.1 {the rows with a limit leave out a row without one} -body {
    set dir [unlimited_case]
    lmap cells [results::rows $dir {tt} [list [file join $dir config.toml]] limited] {lindex $cells 0}
} -result {gain ripple f0 spread power}

test which-1.2 {the rows without a limit are that row alone, its limit none} -body {
    set dir [unlimited_case]
    results::rows $dir {tt} [list [file join $dir config.toml]] unlimited
} -result {{gain_alone {Gain alone} {none (stretch)} 48.25 stretch}}

test which-1.3 {every row is kept by default} -body {
    set dir [unlimited_case]
    llength [results::rows $dir {tt} [list [file join $dir config.toml]]]
} -result 6

test which-1.4 {an unknown choice fails} -body {
    results::rows $case {tt} [list [file join $case config.toml]] some
} -returnCodes error -result {rows: which must be all, limited or unlimited, got "some"}

cleanupTests
