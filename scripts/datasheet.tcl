# Datasheet plots and tables
#
# tclsh scripts/datasheet.tcl ?--sim? ?RUN_FOLDER? ?FIGURE_FOLDER?
# The plots in doc/figures, the tables in doc/tables and the model cards
# model/zinwa_lna_CORNER.spice are generated from the curves, logs and
# values.csv of a finished `signoff run signoff/zinwa.toml` (build/signoff/zinwa),
# so renew them with `make datasheet` rather than editing them. With --sim the
# script draws the plots alone from the folders that `signoff sim
# signoff/zinwa.toml BENCH` leaves (RUN_FOLDER.sim.BENCH), which is meant for
# checking them while designing.

set usage "tclsh scripts/datasheet.tcl ?--sim? ?RUN_FOLDER? ?FIGURE_FOLDER?"
set config signoff/zinwa.toml
set limits_file signoff/zinwa.limits.toml
set sim 0
if {[lindex $argv 0] eq "--sim"} {
    set sim 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 2 || [string match -* [lindex $argv 0]]} {
    puts stderr "usage: $usage"
    exit 1
}
set run_folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/zinwa"}]
set figure_folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/figures"}]

set band_low 2.40e9
set band_high 2.48e9
set centre 2.44e9
set sweep_low 2.3e9
set sweep_high 2.6e9
set work build/datasheet
set colours {#000000 #c0392b #2e6fc0 #16a0a0 #e08a1e}

# The enable edge and the last reading must match benches/startup.spice
set enable_time 0.5e-6
set final_time 20.5e-6
# The bypass edges and the end of the run must match benches/mode.spice
set bypass_on 1e-6
set bypass_off 3e-6
set mode_end 23.5e-6

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the corners and the rows of a configuration or limits file
proc read_toml {path} {
    set corners {}
    set rows {}
    set table ""
    set entry {}
    foreach line [concat [split [read_text $path] \n] {[end]}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> next]} {
            if {$table eq "corner"} {
                lappend corners $entry
            } elseif {$table eq "spec" && [dict exists $entry name]} {
                dict set rows [dict get $entry name] $entry
            }
            set table $next
            set entry {}
        } elseif {[regexp {^(\w+)\s*=\s*("[^"]*"|[-+0-9.eE]+|true|false)\s*(#.*)?$} $line -> key value]} {
            dict set entry $key [string trim $value \"]
        }
    }
    return [list $corners $rows]
}

# Read the corners and the limits of the rows that the plots mark
proc read_limits {path} {
    lassign [read_toml $path] corners rows
    if {![llength $corners]} {
        fail "$path names no corner"
    }
    foreach corner $corners {
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                fail "$path has a corner without $key"
            }
        }
    }
    return [list $corners $rows]
}

proc limit_of {rows name key} {
    if {![dict exists $rows $name $key] || ![is_number [dict get $rows $name $key]]} {
        fail "$::limits_file gives row $name no $key"
    }
    return [dict get $rows $name $key]
}

# Read values.csv into row,where pairs
proc read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with signoff's header"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {$value ne "" && ![is_number $value]} {
            fail "$path line $number has the value \"$value\""
        }
        if {[dict exists $values "$row,$where"]} {
            fail "$path holds $row at $where twice"
        }
        dict set values "$row,$where" $value
    }
    return $values
}

proc value_of {values path row where} {
    if {![dict exists $values "$row,$where"] || [dict get $values "$row,$where"] eq ""} {
        fail "$path holds no value of $row at $where"
    }
    return [dict get $values "$row,$where"]
}

# Read a wrdata file whose header must name exactly the given columns
proc read_curves {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[join $header " "] ne [join $columns " "]} {
        fail "$path has the columns \"[join $header " "]\", not \"[join $columns " "]\""
    }
    set table [lrepeat [llength $columns] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number has [llength $fields] fields, not [llength $columns]"
        }
        set index 0
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $number has \"$field\""
            }
            lset table $index end+1 $field
            incr index
        }
    }
    set scale [lindex $table 0]
    if {[llength $scale] < 2} {
        fail "$path holds fewer than two points"
    }
    foreach previous [lrange $scale 0 end-1] next [lrange $scale 1 end] {
        if {$next <= $previous} {
            fail "$path does not rise in [lindex $columns 0] ($previous, then $next)"
        }
    }
    return $table
}

# Check that a scale spans a range, with a tolerance of a part in 1e9
proc check_span {path scale low high} {
    set slack [expr {1e-9 * abs($high - $low)}]
    if {[lindex $scale 0] > $low + $slack || [lindex $scale end] < $high - $slack} {
        fail "$path spans [lindex $scale 0] to [lindex $scale end], not $low to $high"
    }
}

# Check that a linear sweep has lost no point
proc check_even {path scale} {
    set step [expr {[lindex $scale 1] - [lindex $scale 0]}]
    foreach previous [lrange $scale 0 end-1] next [lrange $scale 1 end] {
        if {abs($next - $previous - $step) > 1e-6 * $step} {
            fail "$path steps unevenly from $previous to $next"
        }
    }
}

# Read the sweep over the plotted band that a bench wrote at one corner,
# and return its folder, its path and its columns
proc sweep {run bench corner columns} {
    set folder [file join [dict get $run spec] $bench $corner]
    set path [file join $folder $bench.dat]
    set table [read_curves $path $columns]
    check_span $path [lindex $table 0] $::sweep_low $::sweep_high
    check_even $path [lindex $table 0]
    return [list $folder $path {*}$table]
}

# Return the value of a column at one point of its scale
proc value_at {path scale column point} {
    foreach x $scale y $column {
        if {abs($x - $point) <= 1e-9 * abs($point)} {
            return $y
        }
    }
    fail "$path has no point at $point"
}

proc extreme_in_band {path scale column function} {
    set found {}
    foreach x $scale y $column {
        if {$x >= $::band_low - 1 && $x <= $::band_high + 1} {
            lappend found $y
        }
    }
    if {[llength $found] < 2} {
        fail "$path has fewer than two points in the band"
    }
    return [tcl::mathfunc::$function {*}$found]
}

# Check a curve against the figure that signoff judged in the same run
proc check_figure {what from_curve from_values tolerance} {
    if {abs($from_curve - $from_values) > $tolerance} {
        fail "$what is $from_curve on the curve but $from_values in values.csv, so the two are not from one run"
    }
}

# Name the run of a bench from its own files
proc run_of {bench} {
    global sim run_folder config
    if {$sim} {
        set folder $run_folder.sim.$bench
        set command "signoff sim $config $bench"
    } else {
        set folder $run_folder
        set command "signoff run $config"
        if {![file isfile [file join $folder report.json]]} {
            fail "[file join $folder report.json] is missing, so the run did not finish"
        }
    }
    set spec [file join $folder spec]
    set values_path [file join $spec values.csv]
    set values [read_values $values_path]
    set date [clock format [file mtime $values_path] -format %Y-%m-%d -gmt 1]
    return [dict create spec $spec values $values values_path $values_path command $command date $date]
}

# The run folder of BENCH at CORNER: the corner's own, or for a bench that
# rows run at parameter values, the first of its CORNER_* folders
proc corner_folder {spec bench corner} {
    set folder [file join $spec $bench $corner]
    if {[file isdirectory $folder]} {
        return $folder
    }
    set folders [lsort [glob -nocomplain -types d -directory [file join $spec $bench] ${corner}_*]]
    if {![llength $folders]} {
        error "[file join $spec $bench] has no run at $corner"
    }
    return [lindex $folders 0]
}

# Read which core a run folder's netlist holds
proc netlist_of {folder} {
    if {[regexp -line {^\* zinwa_core, extracted by} [read_text [file join $folder cells.spice]]]} {
        return "extracted core"
    }
    return "schematic core"
}

proc footnote {run netlists} {
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        fail "the corners of one plot were run on different netlists ([join $netlists {, }])"
    }
    return "[dict get $run command], [lindex $netlists 0], [dict get $run date]"
}

# Write a gnuplot datablock
proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

proc columns_to_rows {scale column} {
    set rows {}
    foreach x $scale y $column {
        lappend rows [list $x $y]
    }
    return $rows
}

proc escape {text} {
    string map {\" \\\"} $text
}

# Label each corner with its supply and temperature
proc corner_title {corner} {
    return "[dict get $corner name], [dict get $corner vdd] V, [dict get $corner temp] C"
}

# Draw one plot through a temporary file, so a failed plot leaves no PNG
proc draw {name title note body} {
    global work figure_folder
    set script [file join $work $name.gp]
    set partial [file join $work $name.png]
    set target [file join $figure_folder $name.png]
    set text "set terminal pngcairo noenhanced size 640,400 font \"sans,9\"\n"
    append text "set output \"$partial\"\n"
    append text "set label 98 \"[escape $title]\" at screen 0.015, screen 0.96 left font \",10\"\n"
    append text "set label 99 \"[escape $note]\" at screen 0.985, screen 0.96 right font \",7\" textcolor rgb \"#606060\"\n"
    append text "set tmargin 3\nset grid lc rgb \"#dddddd\"\n"
    append text $body
    append text "unset output\n"
    set channel [open $script w]
    puts -nonewline $channel $text
    close $channel
    file delete $partial
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file isfile $partial] || [file size $partial] == 0} {
        fail "gnuplot wrote no $partial"
    }
    file rename -force $partial $target
    puts "datasheet: wrote $target ([expr {([file size $target] + 512) / 1024}] kB)"
}

# Draw a quantity over frequency at every corner, with the band shaded
proc frequency_plot {name title note ylabel blocks setup limit} {
    global band_low band_high sweep_low sweep_high corners colours
    set body "set xrange \[[expr {$sweep_low / 1e9}]:[expr {$sweep_high / 1e9}]\]\nset xtics 0.05\n"
    append body "set xlabel \"Frequency (GHz)\"\nset ylabel \"$ylabel\"\n"
    append body "set object 1 rect from [expr {$band_low / 1e9}], graph 0 to [expr {$band_high / 1e9}], graph 1 behind fc rgb \"#e4ecf7\" fs solid noborder\n"
    append body "set offsets 0, 0, graph 0.05, graph 0.05\nset key below center horizontal maxcols 3 samplen 2 height 1 font \",8\"\n"
    set plots {}
    set index 0
    foreach corner $corners {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        append body [datablock c$index [dict get $blocks [dict get $corner name]]]
        lappend plots "\$c$index using (\$1/1e9):2 with lines lw 1.5 lc rgb \"$colour\" title \"[escape [corner_title $corner]]\""
        incr index
    }
    lappend plots "keyentry with boxes fc rgb \"#e4ecf7\" fs solid noborder title \"band\""
    append body $setup
    lappend plots $limit
    append body "plot [join $plots ", \\\n    "]\n"
    draw $name $title $note $body
}

# Read the name = value figures that a bench printed, with or without the
# frequency that a meas of a least or greatest value adds
proc printed {path names} {
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$} $line -> name value] && [is_number $value]} {
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path prints no $name"
        }
    }
    return $values
}

# Write a file through a temporary copy, so a failure leaves the old one
proc write_file {path text} {
    set partial [file join $::work [file tail $path]]
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    puts "datasheet: wrote $path"
}

proc list_table {title widths header rows} {
    set text ".. list-table:: $title\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text\n
}

# Give a figure enough digits to tell it from its limit
proc figure_text {value limits} {
    foreach digits {3 4 5 6 7 8} {
        set text [format %.${digits}g $value]
        set clear 1
        foreach limit $limits {
            if {$text == [format %.${digits}g $limit]} {
                set clear 0
            }
        }
        if {$clear} {
            return $text
        }
    }
    return $text
}

# Take the worst of a row's figures, the one with the least margin to a
# limit, from a list of where and value pairs
proc worst_figure {row entries} {
    set worst ""
    foreach {where figure} $entries {
        if {![is_number $figure]} {
            error "[dict get $row name] has the value \"$figure\" at $where"
        }
        set margins {}
        if {[dict exists $row min]} {
            lappend margins [expr {$figure - [dict get $row min]}]
        }
        if {[dict exists $row max]} {
            lappend margins [expr {[dict get $row max] - $figure}]
        }
        if {![llength $margins]} {
            error "[dict get $row name] has no limit"
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $figure $where]
        }
    }
    if {$worst eq ""} {
        error "[dict get $row name] has no figure"
    }
    return $worst
}

# The figures of row NAME at tt in VALUES, as where and figure pairs: its own,
# or for a row run at parameter values, one at each value; none for a row
# that runs mismatch samples alone
proc typical_entries {name values} {
    if {[dict exists $values "$name,tt"]} {
        return [list tt [dict get $values "$name,tt"]]
    }
    set entries {}
    foreach key [dict keys $values "$name,tt *"] {
        set where [lindex [split $key ,] 1]
        if {![string match "tt sample *" $where]} {
            lappend entries $where [dict get $values $key]
        }
    }
    return $entries
}

# Stop here when the tests read the procedures
if {[info exists ::datasheet_procedures_only]} {
    return
}

# Check for gnuplot and read the limits
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not on PATH (apt-get install gnuplot-nox)"
}
lassign [read_limits $limits_file] corners rows
set s21_min [limit_of $rows s21 min]
set s11_max [limit_of $rows s11 max]
set nf_max [limit_of $rows nf max]

# Read the S-parameters at every corner
set run [run_of sparam]
puts "datasheet: reading sparam from [dict get $run spec]"
set sparam_blocks {}
set netlists {}
foreach corner $corners {
    set name [dict get $corner name]
    lassign [sweep $run sparam $name {frequency s21 s11}] folder path frequency s21 s11
    check_figure "least S21 in band at $name" [extreme_in_band $path $frequency $s21 min] \
        [value_of [dict get $run values] [dict get $run values_path] s21 $name] 1e-3
    check_figure "greatest S11 in band at $name" [extreme_in_band $path $frequency $s11 max] \
        [value_of [dict get $run values] [dict get $run values_path] s11 $name] 1e-3
    lappend netlists [netlist_of $folder]
    dict set sparam_blocks $name s21 [columns_to_rows $frequency $s21]
    dict set sparam_blocks $name s11 [columns_to_rows $frequency $s11]
}
set sparam_note [footnote $run $netlists]

# Read the noise figure at every corner
set run [run_of noise]
puts "datasheet: reading noise from [dict get $run spec]"
set noise_blocks {}
set netlists {}
foreach corner $corners {
    set name [dict get $corner name]
    lassign [sweep $run noise $name {frequency nf_curve}] folder path frequency nf
    check_figure "noise figure at 2.44 GHz at $name" [value_at $path $frequency $nf $centre] \
        [value_of [dict get $run values] [dict get $run values_path] nf $name] 1e-4
    lappend netlists [netlist_of $folder]
    dict set noise_blocks $name [columns_to_rows $frequency $nf]
}
set noise_note [footnote $run $netlists]

# Read the start-up transient at tt
set run [run_of startup]
puts "datasheet: reading startup from [dict get $run spec]"
set folder [file join [dict get $run spec] startup tt]
set path [file join $folder startup.dat]
lassign [read_curves $path {time i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) \
    i(vsupply) v(xdut.pw1) v(xdut.pw2)}] time stage1 stage2 supply well1 well2
check_span $path $time 0 $final_time
set supply_ma [lmap current $supply {expr {-1e3 * $current}}]
check_figure "supply current at the end of the start-up at tt" [lindex $supply_ma end] \
    [value_of [dict get $run values] [dict get $run values_path] supply_current tt] 1e-4
set settle_us [value_of [dict get $run values] [dict get $run values_path] bias_settling tt]
set startup_note [footnote $run [list [netlist_of $folder]]]
set startup_block {}
foreach t $time one $stage1 two $stage2 supply $supply_ma pw1 $well1 pw2 $well2 {
    lappend startup_block [list [expr {1e6 * $t}] [expr {1e3 * $one}] [expr {1e3 * $two}] $supply $pw1 $pw2]
}

# Read the bypass round trip at tt
set run [run_of mode]
puts "datasheet: reading mode from [dict get $run spec]"
set folder [file join [dict get $run spec] mode tt]
set path [file join $folder mode.dat]
lassign [read_curves $path {time i(l.xdut.xpassives.xld1.l1) i(l.xdut.xpassives.xld2.l1) \
    v(xdut.xmode.sw) v(xdut.pw1) v(xdut.pw2)}] time stage1 stage2 gate well1 well2
check_span $path $time 0 $mode_end
set mode_settle_us [value_of [dict get $run values] [dict get $run values_path] mode_settling tt]
set mode_note [footnote $run [list [netlist_of $folder]]]
set mode_block {}
foreach t $time one $stage1 two $stage2 sw $gate pw1 $well1 pw2 $well2 {
    lappend mode_block [list [expr {1e6 * $t}] [expr {1e3 * $one}] [expr {1e3 * $two}] $sw $pw1 $pw2]
}

file mkdir $work $figure_folder doc/tables

# Draw S21 and S11 with their limits across the band
foreach {parameter limit words} [list s21 $s21_min "at least" s11 $s11_max "at most"] {
    set label [string toupper $parameter]
    set blocks {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set blocks $name [dict get $sparam_blocks $name $parameter]
    }
    set limit_block [datablock limit [list [list [expr {$band_low / 1e9}] $limit] [list [expr {$band_high / 1e9}] $limit]]]
    frequency_plot zinwa_$parameter "$label at every corner" $sparam_note "$label (dB)" $blocks $limit_block \
        "\$limit using 1:2 with lines lw 2.5 dt 2 lc rgb \"#d00000\" title \"limit, $words $limit dB\""
}

# Draw the noise figure with its limit at 2.44 GHz
set limit_block "set arrow 1 from [expr {$centre / 1e9}], graph 0 to [expr {$centre / 1e9}], graph 1 nohead dt 3 lc rgb \"#808080\"\n"
append limit_block [datablock limit [list [list [expr {$centre / 1e9}] $nf_max]]]
frequency_plot zinwa_nf "Noise figure at every corner" $noise_note "Noise figure (dB)" $noise_blocks $limit_block \
    "\$limit using 1:2 with points pt 11 ps 2 lc rgb \"#d00000\" title \"limit, at most $nf_max dB\""

# Mark the enable edge and the settling time on both start-up plots
set enabled [expr {1e6 * $enable_time}]
set settled [expr {$enabled + $settle_us}]
set edges "set xrange \[0:[expr {1e6 * $final_time}]\]\nset xlabel \"Time (us)\"\n"
append edges "set offsets 0, 0, graph 0.05, graph 0.05\nset autoscale yfix\nset key inside right top\n"
append edges "set arrow 1 from $enabled, graph 0 to $enabled, graph 1 nohead dt 2 lc rgb \"#808080\"\n"
append edges "set arrow 2 from $settled, graph 0 to $settled, graph 1 nohead dt 3 lc rgb \"#808080\"\n"
append edges [datablock startup $startup_block]
set edge_keys [format {keyentry with lines dt 2 lc rgb "#808080" title "en rises, %.1f us", keyentry with lines dt 3 lc rgb "#808080" title "bias within 2%%, %.2f us later"} $enabled $settle_us]

# Draw the stage and supply currents
set body $edges
append body "set ylabel \"Current (mA)\"\n"
append body "plot \$startup using 1:2 with lines lw 1.5 lc rgb \"#2e6fc0\" title \"stage 1 (Ld1)\", \\\n"
append body "    \$startup using 1:3 with lines lw 1.5 lc rgb \"#c0392b\" title \"stage 2 (Ld2)\", \\\n"
append body "    \$startup using 1:4 with lines lw 1.5 lc rgb \"#000000\" title \"supply\", \\\n    $edge_keys\n"
draw zinwa_startup_currents "Stage and supply currents from enable at tt" $startup_note $body

# Draw the well potentials
set body $edges
append body "set ylabel \"Well potential (V)\"\n"
append body "plot \$startup using 1:5 with lines lw 1.5 lc rgb \"#2e6fc0\" title \"pw1\", \\\n"
append body "    \$startup using 1:6 with lines lw 1.5 lc rgb \"#c0392b\" title \"pw2\", \\\n    $edge_keys\n"
draw zinwa_startup_wells "Well potentials from enable at tt" $startup_note $body

# Draw the bypass round trip: stage currents, the series switch gate and the wells
set returned [expr {1e6 * $bypass_off + $mode_settle_us}]
# The plot shows the first 8 us, where the edges and the settling lie
set body "set xrange \[0:8\]\nset xlabel \"Time (us)\"\n"
append body "set offsets 0, 0, graph 0.05, graph 0.05\nset key below center horizontal maxcols 3 samplen 2 font \",8\"\n"
append body "set ylabel \"Stage current (mA)\"\nset y2label \"Potential (V)\"\nset y2tics\nset ytics nomirror\n"
append body "set arrow 1 from [expr {1e6 * $bypass_on}], graph 0 to [expr {1e6 * $bypass_on}], graph 1 nohead dt 2 lc rgb \"#808080\"\n"
append body "set arrow 2 from [expr {1e6 * $bypass_off}], graph 0 to [expr {1e6 * $bypass_off}], graph 1 nohead dt 2 lc rgb \"#808080\"\n"
append body "set arrow 3 from $returned, graph 0 to $returned, graph 1 nohead dt 3 lc rgb \"#808080\"\n"
append body [datablock mode $mode_block]
append body "plot \$mode using 1:2 with lines lw 1.5 lc rgb \"#2e6fc0\" title \"stage 1 (Ld1)\", \\\n"
append body "    \$mode using 1:3 with lines lw 1.5 lc rgb \"#c0392b\" title \"stage 2 (Ld2)\", \\\n"
append body "    \$mode using 1:4 axes x1y2 with lines lw 1.5 lc rgb \"#000000\" title \"series switch gate\", \\\n"
append body "    \$mode using 1:5 axes x1y2 with lines lw 1.5 lc rgb \"#16a0a0\" title \"pw1\", \\\n"
append body "    \$mode using 1:6 axes x1y2 with lines lw 1.5 lc rgb \"#e08a1e\" title \"pw2\", \\\n"
append body [format {    keyentry with lines dt 2 lc rgb "#808080" title "bypass rises at %.0f us and falls at %.0f us", keyentry with lines dt 3 lc rgb "#808080" title "bias within 2%%, %.2f us after the return"} [expr {1e6 * $bypass_on}] [expr {1e6 * $bypass_off}] $mode_settle_us]
append body "\n"
draw zinwa_mode "Bypass round trip at tt" $mode_note $body

# Draw the core and the mode cell from their Magic builds, framed with the build they came from
set gds build/layout/zinwa_core.gds
foreach drawn [list $gds build/mode/zinwa_mode.gds] {
    if {![file isfile $drawn]} {
        fail "$drawn is missing, so the cell has not been drawn (make layout)"
    }
}
set picture [file join $work zinwa_core_layout.png]
if {[catch {exec tclsh scripts/layout_png.tcl $picture build/layout/zinwa_core build/mode/zinwa_mode} message]} {
    fail "scripts/layout_png.tcl failed: $message"
}
set body "unset border\nunset tics\nunset key\nunset grid\nset size ratio -1\n"
append body "plot \"$picture\" binary filetype=png with rgbimage\n"
draw zinwa_core "Drawn core and mode cell" \
    "layout/zinwa_core.tcl and zinwa_mode.tcl in Magic (make layout), [clock format [file mtime $gds] -format %Y-%m-%d -gmt 1]" $body

# The rows, wells and model tables need every row of one whole run
if {$sim} {
    puts "datasheet: --sim draws the plots only, and the tables in doc/tables need a whole signoff run"
    exit 0
}
set run [run_of model]
set values [dict get $run values]
set spec [dict get $run spec]
set corner_names [lmap corner $corners {dict get $corner name}]
lassign [read_toml $config] - own_rows

# Collect every row that has a limit
set table_rows {}
foreach {name row} [concat $rows $own_rows] {
    if {![dict exists $row min] && ![dict exists $row max]} {
        continue
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set bounds {}
    set words {}
    if {[dict exists $row min]} {
        lappend bounds [dict get $row min]
        lappend words "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend bounds [dict get $row max]
        lappend words "at most [dict get $row max]"
    }

    # Take the worst figure
    set entries {}
    foreach key [dict keys $values "$name,*"] {
        lappend entries [lindex [split $key ,] 1] [dict get $values $key]
    }
    if {[catch {worst_figure $row $entries} worst]} {
        fail "[dict get $run values_path]: $worst"
    }
    lassign $worst margin figure where

    set typical "(mismatch only)"
    set at_tt [typical_entries $name $values]
    if {[llength $at_tt]} {
        if {[catch {worst_figure $row $at_tt} worst_tt]} {
            fail "[dict get $run values_path]: $worst_tt"
        }
        set typical [figure_text [lindex $worst_tt 1] $bounds]$unit
    }
    set figure_name [lindex [split [dict get $row figure] .] 1]
    if {$bench eq "model" && $figure_name in {p1db_transistors_dbm amplify_peak_v}} {
        set source "extracted, single tones of the model bench"
    } elseif {$bench eq "bypass_tones"} {
        set source "extracted, single tones of the bypass_tones bench"
    } elseif {$bench eq "model"} {
        set source "model fitted to the extracted core"
    } else {
        if {[catch {corner_folder $spec $bench [lindex $corner_names 0]} folder]} {
            fail $folder
        }
        set source [netlist_of $folder]
    }
    set status [expr {$margin >= 0 ? "met" : "missed"}]
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append status " (stretch)"
    }
    lappend table_rows [list [dict get $row about] "[join $words {, }]$unit" $typical \
        [figure_text $figure $bounds]$unit $where $source $status]
}
set generated ".. Generated by scripts/datasheet.tcl from [dict get $run command] ([dict get $run date]).\n"
append generated ".. make datasheet renews it, so edit the script rather than this file.\n\n"
set text $generated
append text [list_table "Rows, [dict get $run command], [dict get $run date]" "40 14 11 11 8 10 6" \
    {Row Limit Typical Worst Corner Source Status} $table_rows]

write_file doc/tables/rows.rst $text

# Collect the preset and settled potential of each well at every corner
set well_rows {}
foreach well {pw1 dnw1 pw2 dnw2} {
    set row [list $well]
    foreach corner $corner_names {
        set path [file join $spec wells $corner run.log]
        set printed [printed $path [list v${well}_release v$well]]
        lappend row [format "%.3f / %.3f" [dict get $printed v${well}_release] [dict get $printed v$well]]
    }
    lappend well_rows $row
}
# Compare the settled p-wells with the forward body bias to which the kit
# states its nfet_01v8 models valid
set row [list "Margin of the higher p-well to +0.3 V (V)"]
foreach corner $corner_names {
    set printed [printed [file join $spec wells $corner run.log] {vpw1 vpw2}]
    set margin [lindex [worst_figure {name forward_body_bias max 0.3} \
        [list pw1 [dict get $printed vpw1] pw2 [dict get $printed vpw2]]] 0]
    lappend row [format %+.3f $margin]
}
lappend well_rows $row
set text $generated
append text [list_table "Well potentials in V at release / from .op, [dict get $run command], [dict get $run date]" \
    "12 [lrepeat [llength $corner_names] 17]" [concat Well $corner_names] $well_rows]

write_file doc/tables/wells.rst $text

# Collect the package figures and the output match at every corner
set package_names {mu_board_min k_min_band s11_max_db s11_board_max_db s21_min_db s22_max_db rejection_db}
set package_titles {
    "mu, least over 0.01 to 20 GHz and RF bonds of 0.4, 0.7 and 1.0 nH" "K, least over 2.3 to 2.6 GHz"
    "S11, greatest in band (dB)"
    "S11, greatest in band over the vss_in bond 0.2 nH either way and the three RF bonds (dB)"
    "S21, least in band (dB)" "S22, greatest in band (dB)" "Supply rejection at 2.44 GHz (dB)"}
set package_rows {}
foreach title $package_titles name $package_names {
    set row [list $title]
    foreach corner $corner_names {
        set printed [printed [file join $spec package $corner run.log] $package_names]
        set format [expr {[string match mu_* $name] ? "%.6f" : "%.2f"}]
        lappend row [format $format [dict get $printed $name]]
    }
    lappend package_rows $row
}
set row [list "mu in bypass, least over 0.01 to 20 GHz and the three RF bonds"]
foreach corner $corner_names {
    set printed [printed [file join $spec package_bypass $corner run.log] {bypass_mu_board_min}]
    lappend row [format %.6f [dict get $printed bypass_mu_board_min]]
}
lappend package_rows $row
foreach {title name} {"S22 at 2.44 GHz, ideal grounds (dB)" s22_db "S22, greatest in band, ideal grounds (dB)" s22_max_db} {
    set row [list $title]
    foreach corner $corner_names {
        set printed [printed [file join $spec sparam $corner run.log] [list $name]]
        lappend row [format %.2f [dict get $printed $name]]
    }
    lappend package_rows $row
}
set text $generated
append text [list_table "Package bench and output match, [dict get $run command], [dict get $run date]" \
    "30 [lrepeat [llength $corner_names] 14]" [concat Figure $corner_names] $package_rows]
write_file doc/tables/package.rst $text

# Collect the model against the transistors at every corner
set model_rows {}
set columns {s21_db model_s21_db s21_error_db nf_db model_nf_db iip3_dbm p1db_dbm}
foreach corner $corner_names {
    set printed [printed [file join $spec model $corner command.log] $columns]
    lappend model_rows [concat $corner [lmap name $columns {format %.2f [dict get $printed $name]}]]
}
set text $generated
append text [list_table "Model against the extracted core at 2.44 GHz, [dict get $run command], [dict get $run date]" \
    "12 14 14 14 14 14 14 14" \
    {Corner "S21, transistors (dB)" "S21, model (dB)" "Difference, magnitude (dB)" "NF, transistors (dB)" "NF, model (dB)" "IIP3, model (dBm)" "P1dB, model (dBm)"} \
    $model_rows]
write_file doc/tables/model.rst $text

# Copy the fitted model cards of every corner beside the model
foreach corner $corner_names {
    set cards [read_text [file join $spec model $corner zinwa_lna_fit.spice]]
    write_file [file join model zinwa_lna_$corner.spice] \
        "* Copied by scripts/datasheet.tcl from [dict get $run command] ([dict get $run date]).\n$cards"
}
