package require tcltest 2.5
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root scripts datasheet.tcl]
source [file join $test_dir cases synth.tcl]

set scratch [synth::scratch_dir datasheet]

proc write_lines {name lines} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    synth::write_text $path "[join $lines \n]\n"
    return $path
}

proc relative_match {expected actual} {
    foreach target $expected value $actual {
        if {![string is double -strict $value] || abs($value - $target) > 1e-9 * max(1.0, abs($target))} {
            return 0
        }
    }
    expr {[llength $expected] == [llength $actual]}
}
customMatch numbers relative_match

# FIGURES IN A RUN LOG

test figure-1.1 {reads the figure that ngspice prints among other lines} -body {
    set path [write_lines figure/run.log {
        {No. of Data Rows : 1}
        {settle_ramp_1m = 123.548}
        {gate_offset_1m = -0.0140893}
        {settle_ms = 1.2354800000e+02}
    }]
    list [datasheet::read_figure $path settle_ramp_1m] [datasheet::read_figure $path gate_offset_1m] \
        [datasheet::read_figure $path settle_ms]
} -match numbers -result {123.548 -0.0140893 123.548}

test figure-2.1 {a missing log fails} -body {
    datasheet::read_figure [file join $scratch no_such.log] vos_mv
} -returnCodes error -match glob -result "*no_such.log: file not found"

test figure-2.2 {a log without the figure fails} -body {
    set path [write_lines figure_absent.log {{Error: no such vector vos_mv}}]
    datasheet::read_figure $path vos_mv
} -returnCodes error -match glob -result "*figure_absent.log: no figure vos_mv"

test figure-2.3 {a figure that is not a number fails} -body {
    set path [write_lines figure_nan.log {{vos_mv = nan}}]
    datasheet::read_figure $path vos_mv
} -returnCodes error -match glob -result "*figure_nan.log: figure vos_mv is \"nan\", not a number"

test figure-2.4 {a figure printed twice fails} -body {
    set path [write_lines figure_twice.log {{vos_mv = 1.0} {vos_mv = 2.0}}]
    datasheet::read_figure $path vos_mv
} -returnCodes error -match glob -result "*figure_twice.log: figure vos_mv printed 2 times"

# MISMATCH SAMPLES

test samples-1.1 {reads the samples in their numeric order} -body {
    foreach number {1 2 10} value {-0.5 3.25 -7.0} {
        write_lines samples/tt_sample_$number/run.log [list "vos_mv = $value"]
    }
    datasheet::sample_figures [file join $scratch samples] tt vos_mv 3
} -match numbers -result {-0.5 3.25 -7.0}

test samples-2.1 {a sample count other than the row's fails} -body {
    datasheet::sample_figures [file join $scratch samples] tt vos_mv 30
} -returnCodes error -match glob -result "*samples: 3 samples at tt, expected 30"

test samples-2.2 {a sample whose run gave no figure fails} -body {
    write_lines samples_broken/tt_sample_1/run.log {{vos_mv = 1.0}}
    write_lines samples_broken/tt_sample_2/run.log {{Error: singular matrix}}
    datasheet::sample_figures [file join $scratch samples_broken] tt vos_mv 2
} -returnCodes error -match glob -result "*tt_sample_2/run.log: no figure vos_mv"

# TABLES

test table-1.1 {reads a table with a header and comments} -body {
    set path [write_lines table.txt {
        {# low-pass, range H, 40 Hz}
        {amplitude_mv thd_db}
        {10 -82.5}
        {100 -70.2}
        {300 -48.0}
    }]
    datasheet::read_table $path 2
} -result {{10.0 -82.5} {100.0 -70.2} {300.0 -48.0}}

test table-1.3 {reads a table under a SPICE comment line} -body {
    set path [write_lines table_spice.txt {
        {* from the Verilog-A model gebq_ccii_va, corner tt}
        {amplitude_mv thd_db}
        {10 -118.7}
        {300 -19.1}
    }]
    datasheet::read_table $path 2
} -result {{10.0 -118.7} {300.0 -19.1}}

test table-1.2 {reads a table without a header} -body {
    set path [write_lines table_bare.txt {{1.0e1 -8.25e1} {3.0e2 -4.8e1}}]
    datasheet::read_table $path 2
} -result {{10.0 -82.5} {300.0 -48.0}}

test table-2.1 {a missing table fails} -body {
    datasheet::read_table [file join $scratch no_table.txt] 2
} -returnCodes error -match glob -result "*no_table.txt: file not found"

test table-2.2 {a garbled number fails with its line} -body {
    set path [write_lines table_garbled.txt {{amplitude_mv thd_db} {10 -82.5} {100 -7O.2}}]
    datasheet::read_table $path 2
} -returnCodes error -match glob -result "*table_garbled.txt: line 3 holds \"-7O.2\", which is not a number"

test table-2.3 {a row cut short fails} -body {
    set path [write_lines table_cut.txt {{10 -82.5} {100 -70.2} {300}}]
    datasheet::read_table $path 2
} -returnCodes error -match glob -result "*table_cut.txt: line 3 has 1 fields, expected 2"

test table-2.4 {a second header inside the data fails} -body {
    set path [write_lines table_header_twice.txt {{amplitude_mv thd_db} {10 -82.5} {amplitude_mv thd_db}}]
    datasheet::read_table $path 2
} -returnCodes error -match glob -result "*table_header_twice.txt: line 3 holds \"amplitude_mv\", which is not a number"

test table-2.5 {a header alone fails} -body {
    set path [write_lines table_empty.txt {{amplitude_mv thd_db}}]
    datasheet::read_table $path 2
} -returnCodes error -match glob -result "*table_empty.txt: 0 data rows, at least 2 needed"

test table-2.6 {amplitudes out of order fail} -body {
    set path [write_lines table_order.txt {{100 -70.2} {10 -82.5}}]
    datasheet::read_table $path 2
} -returnCodes error -match glob -result "*table_order.txt: line 2 does not rise in its first column"

# SIGN-OFF VALUES

set values_lines {
    {row,where,value,unit,netlist}
    {lp_thd,tt,-70.2138,dB,schematic}
    {lp_thd,ss_cold,-56.1713,dB,schematic}
    {offset,"tt, 3sigma of 30 samples",-8.338042142318626,mV,schematic}
    {lp_thd,ff_hot,-65.4915,dB,schematic}
}

test values-1.1 {reads one row at every corner, past a quoted field} -body {
    set path [write_lines values.csv $values_lines]
    datasheet::read_values $path lp_thd
} -result {tt -70.2138 ss_cold -56.1713 ff_hot -65.4915}

test values-1.2 {reads a row whose place holds a comma} -body {
    datasheet::read_values [file join $scratch values.csv] offset
} -result {{tt, 3sigma of 30 samples} -8.338042142318626}

test values-2.1 {a missing file fails} -body {
    datasheet::read_values [file join $scratch no_values.csv] lp_thd
} -returnCodes error -match glob -result "*no_values.csv: file not found"

test values-2.2 {a file without the row fails} -body {
    datasheet::read_values [file join $scratch values.csv] lp_noise
} -returnCodes error -match glob -result "*values.csv: no row lp_noise"

test values-2.3 {a file of another header fails} -body {
    set path [write_lines values_table.csv {{| Row | Limit | Worst |} {| lp_thd | -40 | -56.2 |}}]
    datasheet::read_values $path lp_thd
} -returnCodes error -match glob -result "*values_table.csv: header * is not that of values.csv"

test values-2.4 {a value that is not a number fails} -body {
    set path [write_lines values_empty.csv {{row,where,value,unit,netlist} {lp_thd,tt,,dB,schematic}}]
    datasheet::read_values $path lp_thd
} -returnCodes error -match glob -result "*values_empty.csv: line 2 gives lp_thd \"\", not a number"

test values-2.5 {a line cut short fails} -body {
    set path [write_lines values_cut.csv {{row,where,value,unit,netlist} {lp_thd,tt,-70.2}}]
    datasheet::read_values $path lp_thd
} -returnCodes error -match glob -result "*values_cut.csv: line 2 has 3 fields, expected 5"

# STATISTICS

test stats-1.1 {mean and sample sigma of a known set} -body {
    datasheet::mean_sigma {2 4 4 4 5 5 7 9}
} -match numbers -result [list 5.0 [expr {sqrt(32.0 / 7)}]]

test stats-1.2 {a sign flip moves the mean and keeps sigma} -body {
    datasheet::mean_sigma {-2 -4 -4 -4 -5 -5 -7 -9}
} -match numbers -result [list -5.0 [expr {sqrt(32.0 / 7)}]]

test stats-2.1 {one value has no sigma} -body {
    datasheet::mean_sigma {3.0}
} -returnCodes error -result "mean_sigma: 1 values, at least 2 needed"

test histogram-1.1 {counts land in bins centred on the multiples of the width} -body {
    datasheet::histogram {-2.4 0.2 0.4 1.4 -0.3} 1.0
} -result {{-2.0 1} {-1.0 0} {0.0 3} {1.0 1}}

test histogram-1.2 {a wider bin gathers more} -body {
    datasheet::histogram {-2.4 0.2 0.4 1.4 -0.3} 2.0
} -result {{-2.0 1} {0.0 3} {2.0 1}}

test histogram-2.1 {a zero width fails} -body {
    datasheet::histogram {1 2} 0
} -returnCodes error -result {histogram: width must be a positive number, got "0"}

# RESPONSES

test response-1.1 {an ngspice AC file gives gain in dB, -3 dB at the corner of a first-order low-pass} -body {
    set path [file join $scratch response.txt]
    set freqs [synth::sweep 1.0 1e4 20]
    set values [lmap f $freqs {
        set x [expr {$f / 100.0}]
        list [expr {1.0 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}]
    }]
    synth::write_ac $path $freqs $values
    set rows [datasheet::read_response $path]
    list [llength $rows] [lindex $rows 0 1] [lindex $rows 40 0] [lindex $rows 40 1]
} -match numbers -result [list 81 [expr {-10 * log10(1.0001)}] 100.0 [expr {-10 * log10(2.0)}]]

test response-2.1 {a response cut short of 10 kHz fails} -body {
    set path [file join $scratch response_short.txt]
    set freqs [synth::sweep 1.0 1e3 40]
    synth::write_ac $path $freqs [lmap f $freqs {list 1.0 0.0}]
    datasheet::read_response $path
} -returnCodes error -match glob -result "*response_short.txt: last frequency is 1000.0, expected 1e4*"

file delete -force $scratch
cleanupTests
