# Measurement script tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases measure]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    measure-test-[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $scripts wrdata.tcl]

# Run a script and collect its exit status and output
proc run {script args} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::scripts $script.tcl] \
            {*}$args >$outFile 2>$errFile} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set result [dict create status $status]
    foreach {key path} [list stdout $outFile stderr $errFile] {
        set channel [open $path r]
        dict set result $key [read $channel]
        close $channel
    }
    return $result
}

# Return the figures of a run that must succeed
proc figures {script args} {
    set result [run $script {*}$args]
    if {[dict get $result status] != 0} {
        return -code error "$script failed: [dict get $result stderr]"
    }
    set values [dict create]
    foreach line [split [string trimright [dict get $result stdout] \n] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![wrdata::finite $value]} {
            return -code error "$script printed a bad line: \"$line\""
        }
        dict set values $name $value
    }
    return $values
}

# Return the error message of a run that must fail without figures
proc failure {script args} {
    set result [run $script {*}$args]
    if {[dict get $result status] == 0} {
        return -code error "$script succeeded: [dict get $result stdout]"
    }
    if {[dict get $result stdout] ne ""} {
        return -code error "$script printed figures: [dict get $result stdout]"
    }
    string trim [dict get $result stderr]
}

proc near {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return ok
    }
    return "$actual is not within $tolerance of $expected"
}

proc case {name} {
    file join $::cases $name
}

# Write a wrdata-style file into the scratch folder
proc writeTable {name header rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.9e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

set pi [expr {acos(-1)}]
set kT290 [expr {1.380649e-23 * 290.0}]

# reader

test wrdata-1.1 {complex columns are paired} -body {
    set table [wrdata::read [case wrdata_complex.dat]]
    list [wrdata::scaleName $table] [wrdata::names $table] \
        [wrdata::complex $table s_1_1] [wrdata::complex $table s_2_1]
} -result {frequency {s_1_1 s_2_1} {{-0.3 0.4} {0.1 0.2}} {{0.7 -0.1} {0.6 0.0}}}

test wrdata-1.2 {ngspice S-parameter file} -body {
    set table [wrdata::read [case attenuator_sp.dat]]
    list [wrdata::names $table] [llength [wrdata::scale $table]] \
        [lindex [wrdata::complex $table s_2_1] 0]
} -result {{s_1_1 s_2_1 s_1_2 s_2_2} 7 {0.5 0.0}}

test wrdata-1.3 {descending sweep is reversed} -body {
    wrdata::series [wrdata::read [case wrdata_descending.dat]] inoise_spectrum
} -result {{2400000000.0 2480000000.0} {2e-9 1e-9}}

test wrdata-1.4 {complex column read as real} -body {
    wrdata::column [wrdata::read [case wrdata_complex.dat]] s_1_1
} -returnCodes error -match glob -result {*"s_1_1" is not real}

test wrdata-1.5 {missing column} -body {
    wrdata::column [wrdata::read [case noise_missing.dat]] inoise_spectrum
} -returnCodes error -match glob -result {*missing column "inoise_spectrum"*}

foreach {number file pattern} {
    2.1 wrdata_text.dat {*:3: not a number: "1.5000000e-09x"}
    2.2 wrdata_nan.dat {*:3: not a number: "nan"}
    2.3 wrdata_inf.dat {*:3: not a number: "inf"}
    2.4 wrdata_overflow.dat {*:3: value out of range*}
    2.5 wrdata_no_header.dat {*:1: missing header line}
    2.6 wrdata_no_rows.dat {*: no data rows}
    2.7 wrdata_empty.dat {*: empty file}
    2.8 wrdata_two_scales.dat {*duplicate column "frequency"*}
    2.9 wrdata_triple.dat {*column "s_2_1" repeated 3 times}
    2.10 noise_short_row.dat {*:3: 2 fields, header has 3}
    2.11 no_such_file.dat {no such file: *}
} {
    test wrdata-$number "garbled input $file is rejected" -body {
        wrdata::read [case $file]
    } -returnCodes error -match glob -result $pattern
}

# command line

foreach script {noise_figure sparam stability settle well_slope tone_gain ringdown} {
    test cli-$script-1 "$script without arguments fails" -body {
        failure $script
    } -match glob -result {*error:*usage:*}
}

test cli-1.1 {unknown option} -body {
    failure noise_figure [case series_noise.dat] -freq 2.44e9 -rs 50 -temp 290
} -match glob -result {*unknown option "-temp"*}

test cli-1.2 {non-numeric option} -body {
    failure noise_figure [case series_noise.dat] -freq 2.44GHz -rs 50
} -match glob -result {*-freq must be a number*}

# noise figure

test noise-1.1 {series resistor equal to the source has F = 2} -body {
    set values [figures noise_figure [case series_noise.dat] -freq 2.44e9 -rs 50]
    list [near [dict get $values noise_factor] 2.0 1e-4] \
        [near [dict get $values nf_db] [expr {10 * log10(2.0)}] 1e-3]
} -result {ok ok}

test noise-1.2 {source resistance scales the reference} -body {
    set values [figures noise_figure [case series_noise.dat] -freq 2.44e9 -rs 25]
    near [dict get $values noise_factor] 4.0 2e-4
} -result ok

test noise-1.3 {density is interpolated linearly} -body {
    set values [figures noise_figure [case noise_slope.dat] -freq 2.43e9 -rs 50]
    set density 1.375e-9
    near [dict get $values noise_factor] \
        [expr {$density * $density / (4 * $kT290 * 50)}] 1e-4
} -result ok

test noise-1.4 {band edge is inside the data} -body {
    set values [figures noise_figure [case noise_slope.dat] -freq 2.48e9 -rs 50]
    near [dict get $values nf_db] \
        [expr {10 * log10(4e-18 / (4 * $kT290 * 50))}] 1e-3
} -result ok

test noise-2.1 {frequency above the data} -body {
    failure noise_figure [case series_noise.dat] -freq 2.5e9 -rs 50
} -match glob -result {*-freq = 2500000000.0 is outside the data*}

test noise-2.2 {frequency below the data} -body {
    failure noise_figure [case series_noise.dat] -freq 2.3e9 -rs 50
} -match glob -result {*outside the data*}

test noise-2.3 {missing inoise column} -body {
    failure noise_figure [case noise_missing.dat] -freq 2.44e9 -rs 50
} -match glob -result {*missing column "inoise_spectrum"*}

test noise-2.4 {garbled row} -body {
    failure noise_figure [case noise_short_row.dat] -freq 2.44e9 -rs 50
} -match glob -result {*2 fields, header has 3*}

test noise-2.5 {NaN in the data} -body {
    failure noise_figure [case wrdata_nan.dat] -freq 2.44e9 -rs 50
} -match glob -result {*not a number*}

test noise-2.6 {zero density} -body {
    failure noise_figure [case noise_zero.dat] -freq 2.48e9 -rs 50
} -match glob -result {*not positive*}

test noise-2.7 {noise factor below 1} -body {
    failure noise_figure [case series_noise.dat] -freq 2.44e9 -rs 200
} -match glob -result {*below 1*}

test noise-2.8 {missing file} -body {
    failure noise_figure [case no_such_file.dat] -freq 2.44e9 -rs 50
} -match glob -result {*no such file*}

# S-parameters

foreach {number file} {1.1 sp_worst_first.dat 1.2 sp_worst_last.dat} {
    test sparam-$number "band extremes in $file" -body {
        set values [figures sparam [case $file] -band {2.40e9 2.48e9} -at 2.44e9]
        list [near [dict get $values s21_min_db] [expr {20 * log10(2.0)}] 1e-4] \
            [near [dict get $values s11_max_db] [expr {20 * log10(0.5)}] 1e-4] \
            [near [dict get $values s21_db] [expr {20 * log10(4.0)}] 1e-4] \
            [near [dict get $values s22_max_db] [expr {20 * log10(0.25)}] 1e-4]
    } -result {ok ok ok ok}
}

test sparam-1.3 {band edges interpolate the complex values} -body {
    set values [figures sparam [case sp_worst_first.dat] -band {2.42e9 2.46e9} -at 2.42e9]
    list [near [dict get $values s21_min_db] [expr {20 * log10(2.5)}] 1e-4] \
        [near [dict get $values s11_max_db] [expr {20 * log10(hypot(0.2, 0.2))}] 1e-4] \
        [near [dict get $values s21_db] [expr {20 * log10(hypot(0.6, 2.8))}] 1e-4] \
        [near [dict get $values s22_max_db] [expr {20 * log10(hypot(0.05, 0.125))}] 1e-4]
} -result {ok ok ok ok}

test sparam-1.4 {ngspice attenuator} -body {
    set values [figures sparam [case attenuator_sp.dat] -band {1e9 3e9} -at 2.44e9]
    list [near [dict get $values s21_min_db] [expr {20 * log10(0.5)}] 1e-6] \
        [near [dict get $values s21_db] [expr {20 * log10(0.5)}] 1e-6] \
        [expr {[dict get $values s11_max_db] < -200}] \
        [expr {[dict get $values s22_max_db] < -200}]
} -result {ok ok 1 1}

test sparam-2.5 {zero reflection has no value in dB} -body {
    failure sparam [case sp_zero_reflection.dat] -band {2.40e9 2.48e9} -at 2.44e9
} -match glob -result {*|s_1_1| at * is zero*}

test sparam-2.1 {band beyond the data} -body {
    failure sparam [case sp_worst_first.dat] -band {2.40e9 2.70e9} -at 2.44e9
} -match glob -result {*outside the data*}

test sparam-2.2 {centre beyond the data} -body {
    failure sparam [case sp_worst_first.dat] -band {2.40e9 2.48e9} -at 2.2e9
} -match glob -result {*-at = * is outside the data*}

test sparam-2.3 {reversed band} -body {
    failure sparam [case sp_worst_first.dat] -band {2.48e9 2.40e9} -at 2.44e9
} -match glob -result {*LOW < HIGH*}

test sparam-2.4 {noise file has no S-parameters} -body {
    failure sparam [case series_noise.dat] -band {2.40e9 2.48e9} -at 2.44e9
} -match glob -result {*missing column "s_1_1"*}

# stability

test stability-1.1 {matched attenuator has mu = 1/|S21|^2} -body {
    set values [figures stability [case attenuator_sp.dat] -band {1e7 1e10}]
    list [near [dict get $values mu_min] 4.0 1e-6] \
        [near [dict get $values mu_prime_min] 4.0 1e-6]
} -result {ok ok}

foreach {number file frequency} {
    1.2 stability_worst_first.dat 2e9
    1.3 stability_worst_last.dat 4e9
} {
    test stability-$number "unilateral minimum in $file" -body {
        set values [figures stability [case $file] -band {2e9 4e9}]
        list [near [dict get $values mu_min] 2.0 1e-9] \
            [near [dict get $values mu_prime_min] 2.5 1e-9] \
            [near [dict get $values mu_min_freq] $frequency 1]
    } -result {ok ok ok}
}

test stability-1.4 {input reflection above 1} -body {
    set values [figures stability [case stability_unstable.dat] -band {2e9 3e9}]
    list [near [dict get $values mu_min] -2.0 1e-9] \
        [near [dict get $values mu_prime_min] [expr {1 / 1.2}] 1e-6]
} -result {ok ok}

test stability-1.5 {bilateral complex case} -body {
    set values [figures stability [case stability_bilateral.dat] -band {2e9 3e9}]
    list [near [dict get $values mu_min] 1.3849198 1e-6] \
        [near [dict get $values mu_prime_min] 1.2178014 1e-6]
} -result {ok ok}

test stability-1.6 {points outside the band are ignored} -body {
    set values [figures stability [case stability_worst_first.dat] -band {1e9 5e9}]
    list [near [dict get $values mu_min] [expr {1 / 0.9}] 1e-6] \
        [near [dict get $values mu_min_freq] 1e9 1]
} -result {ok ok}

test stability-2.1 {band beyond the data} -body {
    failure stability [case attenuator_sp.dat] -band {1e7 2e10}
} -match glob -result {*-band high = * is outside the data*}

test stability-2.2 {no points inside the band} -body {
    failure stability [case stability_worst_first.dat] -band {2.2e9 2.8e9}
} -match glob -result {*no data points between*}

test stability-2.3 {missing S12} -body {
    failure stability [case wrdata_complex.dat] -band {2.40e9 2.48e9}
} -match glob -result {*missing column "s_1_2"*}

# settling

# Return rows of I0*(1 - exp(-(t - enable)/tau)) sampled every step
proc exponential {enable amplitude tau step stop} {
    set rows {}
    for {set k 0} {$k * $step <= $stop * (1 + 1e-12)} {incr k} {
        set t [expr {$k * $step}]
        set row [list $t]
        foreach a $amplitude b $tau {
            lappend row [expr {$t < $enable ? 0.0
                               : $a * (1 - exp(-($t - $enable) / $b))}]
        }
        lappend rows $row
    }
    return $rows
}

# Return the settling time of the exponential against its value at the final time
proc settling {tau tolerance final} {
    expr {-$tau * log($tolerance + (1 - $tolerance) * exp(-$final / $tau)) * 1e6}
}

set settleRows [exponential 5e-6 {1e-4 -2e-5} {1e-6 2e-6} 5e-9 30e-6]
set settleFile [writeTable settle.dat {time i(vfast) i(vslow)} $settleRows]
set settleSwapped [writeTable settle_swapped.dat {time i(vslow) i(vfast)} \
    [lmap row $settleRows {list [lindex $row 0] [lindex $row 2] [lindex $row 1]}]]

test settle-1.1 {exponential settles after tau*ln(50)} -body {
    set values [figures settle $settleFile -enable 5e-6 -final 20e-6 \
        -tolerance 0.02 -columns i(vfast)]
    near [dict get $values settle_us] [settling 1e-6 0.02 20e-6] 2e-3
} -result ok

test settle-1.2 {negative current, slower column} -body {
    set values [figures settle $settleFile -enable 5e-6 -final 20e-6 \
        -tolerance 0.02 -columns i(vslow)]
    near [dict get $values settle_us] [settling 2e-6 0.02 20e-6] 2e-3
} -result ok

foreach {number file} [list 1.3 $settleFile 1.4 $settleSwapped] {
    test settle-$number "worst of two columns in [file tail $file]" -body {
        set result [run settle $file -enable 5e-6 -final 20e-6 -tolerance 0.02]
        list [dict get $result status] \
            [near [lindex [dict get $result stdout] 2] [settling 2e-6 0.02 20e-6] 2e-3] \
            [regexp {settle_column = i\(vslow\)} [dict get $result stderr]]
    } -result {0 ok 1}
}

test settle-1.5 {tolerance sets the band} -body {
    set values [figures settle $settleFile -enable 5e-6 -final 20e-6 \
        -tolerance 0.1 -columns i(vfast)]
    near [dict get $values settle_us] [settling 1e-6 0.1 20e-6] 2e-3
} -result ok

foreach {number file} {2.1 settle_overshoot.dat 2.2 settle_undershoot.dat} {
    test settle-$number "last excursion in $file" -body {
        set values [figures settle [case $file] -enable 0 -final 5e-6 -tolerance 0.02]
        near [dict get $values settle_us] 2.8 1e-9
    } -result ok
}

test settle-2.3 {time is counted from enable} -body {
    set values [figures settle [case settle_overshoot.dat] -enable 0.5e-6 \
        -final 4.5e-6 -tolerance 0.02]
    near [dict get $values settle_us] 2.3 1e-9
} -result ok

test settle-2.4 {column inside tolerance settles at 0} -body {
    set values [figures settle [case settle_overshoot.dat] -enable 3e-6 \
        -final 2e-6 -tolerance 0.02]
    dict get $values settle_us
} -result 0

test settle-3.1 {final time beyond the data} -body {
    failure settle $settleFile -enable 5e-6 -final 30e-6 -tolerance 0.02
} -match glob -result {*outside the data*}

test settle-3.2 {zero reference} -body {
    failure settle [case settle_zero.dat] -enable 0 -final 5e-6 -tolerance 0.02
} -match glob -result {*is zero at*}

test settle-3.3 {missing column} -body {
    failure settle $settleFile -enable 5e-6 -final 20e-6 -tolerance 0.02 \
        -columns {i(vfast) i(vbias)}
} -match glob -result {*missing column "i(vbias)"*}

test settle-3.4 {enable before the data} -body {
    failure settle $settleFile -enable -1e-6 -final 20e-6 -tolerance 0.02
} -match glob -result {*-enable = * is outside the data*}

# well slope

# Write a forced-well sweep of a current expression in V
proc sweep {name start stop step expression} {
    set rows {}
    set count [expr {round(($stop - $start) / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set V [expr {$start + $k * ($stop - $start) / $count}]
        lappend rows [list $V [expr $expression]]
    }
    writeTable $name {v-sweep i(vforce)} $rows
}

set diodeIs 1e-15
set diodeNVt [expr {2 * 0.025852}]
set diodeI0 [expr {$diodeIs * (exp(0.3 / $diodeNVt) - 1)}]
set diodeFile [sweep diode.dat 0 0.6 0.001 \
    {$::diodeIs * (exp($V / $::diodeNVt) - 1) - $::diodeI0}]
set linearA [sweep linear_a.dat 0 0.6 0.001 {2e-12 * ($V - 0.1)}]
set linearB [sweep linear_b.dat 0 0.6 0.001 {5e-12 * ($V - 0.2)}]
set descending [writeTable descending.dat {v-sweep i(vforce)} \
    [lmap k [lsort -integer -decreasing [lsearch -all [lrepeat 601 x] x]] {
        set V [expr {$k * 0.001}]
        list $V [expr {2e-12 * ($V - 0.1)}]
    }]]

test well-1.1 {diode slope and zero crossing} -body {
    set values [figures well_slope -gmin 1e-12 -junctions {pw 4} -op {pw 0.25} \
        -sweep [list pw $diodeFile]]
    set slope [expr {$diodeIs / $diodeNVt * exp(0.25 / $diodeNVt)}]
    list [near [expr {[dict get $values slope_pw] / $slope}] 1.0 0.01] \
        [near [dict get $values vzero_pw] 0.3 1e-4] \
        [near [expr {[dict get $values gmin_ratio] * $slope / 4e-12}] 1.0 0.01]
} -result {ok ok ok}

foreach {number order} {1.2 {pa pb} 1.3 {pb pa}} {
    test well-$number "two wells, sweep order $order" -body {
        set files [dict create pa $linearA pb $linearB]
        set sweeps [concat {*}[lmap well $order {list $well [dict get $files $well]}]]
        set values [figures well_slope -gmin 1e-12 -junctions {pb 10 pa 10} \
            -op {pa 0.3 pb 0.3} -sweep $sweeps]
        list [near [dict get $values slope_pa] 2e-12 1e-20] \
            [near [dict get $values slope_pb] 5e-12 1e-20] \
            [near [dict get $values vzero_pa] 0.1 1e-9] \
            [near [dict get $values vzero_pb] 0.2 1e-9] \
            [near [dict get $values gmin_ratio] 5.0 1e-6]
    } -result {ok ok ok ok ok}
}

test well-1.4 {junction counts stay with their wells} -body {
    set values [figures well_slope -gmin 1e-12 -junctions {pa 10 pb 100} \
        -op {pa 0.3 pb 0.3} -sweep [list pa $linearA pb $linearB]]
    near [dict get $values gmin_ratio] 20.0 1e-6
} -result ok

test well-1.5 {figures follow the sweep order} -body {
    set result [run well_slope -gmin 1e-12 -junctions {pa 1 pb 1} \
        -op {pa 0.3 pb 0.3} -sweep [list pb $linearB pa $linearA]]
    regexp -all -inline -line {^\w+} [dict get $result stdout]
} -result {slope_pb vzero_pb slope_pa vzero_pa gmin_ratio}

test well-1.6 {descending sweep} -body {
    set values [figures well_slope -gmin 1e-12 -junctions {pa 1} -op {pa 0.3} \
        -sweep [list pa $descending]]
    list [near [dict get $values slope_pa] 2e-12 1e-20] \
        [near [dict get $values vzero_pa] 0.1 1e-9]
} -result {ok ok}

test well-2.1 {negative slope} -body {
    set path [sweep negative.dat 0 0.6 0.001 {-2e-12 * ($V - 0.1)}]
    failure well_slope -gmin 1e-12 -junctions {pa 1} -op {pa 0.3} -sweep [list pa $path]
} -match glob -result {*is not positive*}

test well-2.2 {flat current} -body {
    set path [sweep flat.dat 0 0.6 0.001 {1e-12 + 0 * $V}]
    failure well_slope -gmin 1e-12 -junctions {pa 1} -op {pa 0.3} -sweep [list pa $path]
} -match glob -result {*is not positive*}

test well-2.3 {.op potential outside the sweep} -body {
    failure well_slope -gmin 1e-12 -junctions {pa 1} -op {pa 0.7} \
        -sweep [list pa $linearA]
} -match glob -result {*-op pa = 0.7 is outside the data*}

test well-2.4 {sweep too coarse for the fit} -body {
    set path [sweep coarse.dat 0 0.6 0.05 {2e-12 * ($V - 0.1)}]
    failure well_slope -gmin 1e-12 -junctions {pa 1} -op {pa 0.3} -sweep [list pa $path]
} -match glob -result {*fewer than 3 sweep points*}

test well-2.5 {current never crosses zero} -body {
    set path [sweep offset.dat 0 0.6 0.001 {2e-12 * ($V + 1)}]
    failure well_slope -gmin 1e-12 -junctions {pa 1} -op {pa 0.3} -sweep [list pa $path]
} -match glob -result {*never crosses zero*}

test well-2.6 {well missing from -op} -body {
    failure well_slope -gmin 1e-12 -junctions {pa 1 pb 1} -op {pa 0.3} \
        -sweep [list pa $linearA pb $linearB]
} -match glob -result {*well "pb" is missing from -op*}

test well-2.7 {sweep with two currents} -body {
    failure well_slope -gmin 1e-12 -junctions {pa 1} -op {pa 0.3} \
        -sweep [list pa $settleFile]
} -match glob -result {*expected one current column, found 2*}

test well-2.8 {second well fails, so no figures} -body {
    set path [sweep negative_b.dat 0 0.6 0.001 {-5e-12 * ($V - 0.2)}]
    failure well_slope -gmin 1e-12 -junctions {pa 1 pb 1} -op {pa 0.3 pb 0.3} \
        -sweep [list pa $linearA pb $path]
} -match glob -result {*is not positive*}

# tone gain

# Sample the tones with alternating 15 ps and 25 ps steps
proc tones {name frequency stop sourceExpression outputExpression {steps {15e-12 25e-12}}} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set rows {}
    set t 0.0
    set k 0
    while {$t <= $stop} {
        lappend rows [list $t [expr $sourceExpression] [expr $outputExpression]]
        set t [expr {$t + [lindex $steps [expr {$k % [llength $steps]}]]}]
        incr k
    }
    writeTable $name {time v(source) v(out)} $rows
}

set toneAmplitude [expr {0.2 * pow(10, 0.5) / 2}]
set toneFile [tones tone.dat 2.44e9 30e-9 {0.2 * cos($omega * $t)} \
    "0.9 + $toneAmplitude * cos(\$omega * \$t - 1.1)"]
set toneOffset [tones tone_offset.dat 2.44e9 30e-9 {0.05 + 0.2 * sin($omega * $t + 0.4)} \
    "-0.3 + $toneAmplitude * cos(\$omega * \$t + 2.0)"]
set toneSparse [tones tone_sparse.dat 2.44e9 30e-9 {0.2 * cos($omega * $t)} \
    {0.3 * cos($omega * $t)} {50e-12}]
set toneFlat [tones tone_flat.dat 2.44e9 30e-9 {0.0 * $t} {0.3 * cos($omega * $t)}]

foreach {number file} [list 1.1 $toneFile 1.2 $toneOffset] {
    test tone-$number "gain of 10 dB in [file tail $file]" -body {
        set values [figures tone_gain $file -freq 2.44e9 -from 5e-9 -to 25e-9 \
            -source v(source) -output v(out)]
        list [near [dict get $values gain_db] 10.0 0.01] \
            [near [dict get $values amplitude_source] 0.2 1e-4] \
            [near [dict get $values amplitude_output] $toneAmplitude 1e-4]
    } -result {ok ok ok}
}

test tone-1.3 {swapped columns give the inverse ratio} -body {
    set values [figures tone_gain $toneFile -freq 2.44e9 -from 5e-9 -to 25e-9 \
        -source v(out) -output v(source)]
    near [dict get $values gain_db] \
        [expr {20 * log10(2 * 0.2 / $toneAmplitude)}] 0.01
} -result ok

test tone-2.1 {too few periods} -body {
    failure tone_gain $toneFile -freq 2.44e9 -from 5e-9 -to 10e-9 \
        -source v(source) -output v(out)
} -match glob -result {*at least 20 are needed*}

test tone-2.2 {too few samples per period} -body {
    failure tone_gain $toneSparse -freq 2.44e9 -from 5e-9 -to 25e-9 \
        -source v(source) -output v(out)
} -match glob -result {*at least 10 are needed*}

test tone-2.3 {window beyond the data} -body {
    failure tone_gain $toneFile -freq 2.44e9 -from 5e-9 -to 35e-9 \
        -source v(source) -output v(out)
} -match glob -result {*-to = * is outside the data*}

test tone-2.4 {no source tone} -body {
    failure tone_gain $toneFlat -freq 2.44e9 -from 5e-9 -to 25e-9 \
        -source v(source) -output v(out)
} -match glob -result {*source amplitude is zero*}

test tone-2.5 {missing output column} -body {
    failure tone_gain $toneFile -freq 2.44e9 -from 5e-9 -to 25e-9 \
        -source v(source) -output v(lna_out)
} -match glob -result {*missing column "v(lna_out)"*}

# ring-down

# Write a supply that rings as a damped 1 GHz cosine after the kick
proc ringing {name kick amplitude tau step stop} {
    set omega [expr {2 * acos(-1) * 1e9}]
    set rows {}
    set count [expr {round($stop / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set v 1.8
        if {$t >= $kick} {
            set v [expr {$v + $amplitude * exp(-($t - $kick) / $tau)
                         * cos($omega * ($t - $kick))}]
        }
        lappend rows [list $t $v]
    }
    writeTable $name {time v(vdd)} $rows
}

set ringFile [ringing ring.dat 10e-9 0.05 20e-9 5e-12 70e-9]
set ringNegative [ringing ring_negative.dat 10e-9 -0.05 20e-9 5e-12 70e-9]
set ringCoarse [ringing ring_coarse.dat 0 0.05 20e-9 20e-9 80e-9]
set ringFlat [ringing ring_flat.dat 10e-9 0.0 20e-9 5e-12 70e-9]

foreach {number file} [list 1.1 $ringFile 1.2 $ringNegative] {
    test ringdown-$number "damped cosine in [file tail $file]" -body {
        set values [figures ringdown $file -column v(vdd) -kick 10e-9 \
            -early {1e-9 11e-9} -late {41e-9 51e-9}]
        near [expr {[dict get $values decay_ratio] / exp(-40.0 / 20.0)}] 1.0 0.01
    } -result ok
}

test ringdown-1.3 {windows are placed after the kick} -body {
    set values [figures ringdown $ringFile -column v(vdd) -kick 10e-9 \
        -early {6e-9 16e-9} -late {41e-9 51e-9}]
    near [expr {[dict get $values decay_ratio] / exp(-35.0 / 20.0)}] 1.0 0.01
} -result ok

test ringdown-2.1 {empty early window} -body {
    failure ringdown $ringCoarse -column v(vdd) -kick 0 \
        -early {1e-9 11e-9} -late {41e-9 51e-9}
} -match glob -result {*early window * holds no samples*}

test ringdown-2.2 {late window beyond the data} -body {
    failure ringdown $ringFile -column v(vdd) -kick 30e-9 \
        -early {1e-9 11e-9} -late {41e-9 51e-9}
} -match glob -result {*outside the data*}

test ringdown-2.3 {no early amplitude} -body {
    failure ringdown $ringFlat -column v(vdd) -kick 10e-9 \
        -early {1e-9 11e-9} -late {41e-9 51e-9}
} -match glob -result {*does not deviate*}

file delete -force $scratch
cleanupTests
