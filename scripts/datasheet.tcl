# Datasheet: fills the datasheet template from the folders of a signoff run

source [file join [file dirname [info script]] trim.tcl]

namespace eval ::datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable plot_limit 61440

    # signoff's words for the netlist of a row, and ours
    # signoff writes configured for a run in a models configuration that took no
    # cell from a schematic. In this project those are the controller's benches,
    # on its RTL and its routed netlist.
    variable netlist_words {schematic schematic layout extracted configured {no transistors}}

    variable plots {trim_error trim_ratio model_error startup loop}
}

proc ::datasheet::fail {message} {
    return -code error -errorcode {DATASHEET} $message
}

proc ::datasheet::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Run folders
# A `signoff run` and a `signoff sim --out` folder both hold spec/ with the tables
# and one folder per bench run, so the configuration's folder is the one above spec/.
proc ::datasheet::config_folder {state config} {
    upvar 1 $state run
    set folder [file join [dict get $run root] $config]
    if {![file isdirectory [file join $folder spec]]} {
        fail "no run folder $folder/spec for configuration $config"
    }
    dict set run used $config $folder
    return $folder
}

proc ::datasheet::run_folder {state config bench point} {
    upvar 1 $state run
    set folder [file join [config_folder run $config] spec $bench $point]
    if {![file isdirectory $folder]} {
        fail "no run folder $folder for bench $bench at $point"
    }
    return $folder
}

# CSV lines
# signoff quotes a field that holds a comma, such as "tt, sigma/mean of 30 samples".
proc ::datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set k 0} {$k < $length} {incr k} {
        set character [string index $line $k]
        if {$quoted} {
            if {$character eq "\"" && [string index $line $k+1] eq "\""} {
                append field "\""
                incr k
            } elseif {$character eq "\""} {
                set quoted 0
            } else {
                append field $character
            }
        } elseif {$character eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        fail "unclosed quote"
    }
    lappend fields $field
    return $fields
}

# values.csv
# Returns {row {values {{value where} ...} unit U netlist N}} in the file's order.
proc ::datasheet::read_values {path} {
    upvar #0 ::measure::number number
    variable netlist_words
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set rows [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trimright $line \r]
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            fail "$path line $line_number is not five fields: $line"
        }
        lassign $fields name where value unit netlist
        if {![regexp {^\w[\w.+-]*$} $name] || $where eq "" || ![regexp $number $value]
                || ![dict exists $netlist_words $netlist]} {
            fail "$path line $line_number is not a row, place, number and netlist: $line"
        }
        if {[dict exists $rows $name]} {
            if {[dict get $rows $name unit] ne $unit || [dict get $rows $name netlist] ne $netlist} {
                fail "$path line $line_number changes the unit or netlist of row $name"
            }
            if {[lindex [dict keys $rows] end] ne $name} {
                fail "$path line $line_number returns to row $name after another row"
            }
            dict with rows $name {
                lappend values [list $value $where]
            }
        } else {
            dict set rows $name [dict create values [list [list $value $where]] unit $unit netlist $netlist]
        }
    }
    return $rows
}

# table.md cells, split at each bar that is not escaped
proc ::datasheet::table_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        fail "not a table line"
    }
    set marked [string map [list "\\|" "\x01"] [string range $line 1 end-1]]
    return [lmap cell [split $marked |] {string map [list "\x01" "|"] [string trim $cell]}]
}

proc ::datasheet::read_table {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set header {Row Limit Worst Unit Where Least Greatest Status}
    if {[llength $lines] < 2 || [catch {table_cells [lindex $lines 0]} cells] || $cells ne $header} {
        fail "$path does not start with the header of signoff's table"
    }
    set rows {}
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        if {[catch {table_cells $line} cells] || [llength $cells] != 8
                || [lindex $cells 0] eq "" || [lindex $cells 7] eq ""} {
            fail "$path line $line_number is not a row of eight cells: $line"
        }
        lappend rows $cells
    }
    return $rows
}

# Rows of a configuration
# table.md names each row by its words and values.csv by its name. Both list the
# rows in the same order, and only the measured rows are in values.csv, so the
# measured lines of table.md pair off with the rows of values.csv. The worst
# value is the one at the place that table.md gives, and its printed value, least
# and greatest must agree with values.csv, or the pair is refused.
proc ::datasheet::rows {state config} {
    upvar 1 $state run
    if {[dict exists $run rows $config]} {
        return [dict get $run rows $config]
    }
    set folder [file join [config_folder run $config] spec]
    set values_path [file join $folder values.csv]
    set table_path [file join $folder table.md]
    set values [read_values $values_path]
    set measured [lsearch -all -inline -not -index 2 [read_table $table_path] ""]
    if {[llength $measured] != [dict size $values]} {
        fail "$table_path has [llength $measured] measured rows and $values_path [dict size $values]"
    }

    set rows [dict create]
    foreach line $measured name [dict keys $values] {
        lassign $line about limit worst unit where least greatest status
        set numbers [lmap pair [dict get $values $name values] {lindex $pair 0}]
        set found {}
        foreach pair [dict get $values $name values] {
            if {[lindex $pair 1] eq $where && [format %.5g [lindex $pair 0]] eq $worst} {
                set found [lindex $pair 0]
                break
            }
        }
        if {$found eq {} || $unit ne [dict get $values $name unit]
                || $least ne [format %.5g [tcl::mathfunc::min {*}$numbers]]
                || $greatest ne [format %.5g [tcl::mathfunc::max {*}$numbers]]} {
            fail "row $name of $values_path does not agree with its line in $table_path"
        }
        dict set rows $name [dict create value $found unit $unit where [place $where] \
            netlist [dict get $values $name netlist] limit $limit status $status about $about]
    }
    dict set run rows $config $rows
    return $rows
}

proc ::datasheet::row {state config name} {
    upvar 1 $state run
    set rows [rows run $config]
    if {![dict exists $rows $name]} {
        fail "no measured row $name in [file join [dict get $run root] $config spec values.csv]"
    }
    return [dict get $rows $name]
}

# signoff's place of a value in words, with temp= and vdd= as degrees and volts
proc ::datasheet::place {where} {
    regsub -all { temp=(\S+)} $where ", \\1 \u00b0C" where
    regsub -all { vdd=(\S+)} $where ", \\1 V" where
    return $where
}

proc ::datasheet::netlist_word {row} {
    variable netlist_words
    return [dict get $netlist_words [dict get $row netlist]]
}

proc ::datasheet::formatted {value form} {
    if {$form eq ""} {
        return $value
    }
    if {[catch {format $form $value} text]} {
        fail "format $form does not take $value"
    }
    return $text
}

# Printed figures
# Every log of a run is read: run.log of a deck, post.log of its post script and
# command.log of a command bench. A figure is a line "name = number", as signoff
# reads it, and a name printed twice must print the same number.
proc ::datasheet::figures {state config bench point} {
    upvar 1 $state run
    upvar #0 ::measure::number number
    set folder [run_folder run $config $bench $point]
    if {[dict exists $run figures $folder]} {
        return [dict get $run figures $folder]
    }
    set logs {}
    foreach name {run.log post.log command.log} {
        if {[file exists [file join $folder $name]]} {
            lappend logs [file join $folder $name]
        }
    }
    if {$logs eq {}} {
        fail "no run.log, post.log or command.log in $folder"
    }
    set figures [dict create]
    foreach log $logs {
        set line_number 0
        foreach line [split [read_text $log] \n] {
            incr line_number
            if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]
                    || [string trim $rest] eq "bytes."} {
                continue
            }
            set name [string tolower $name]
            regsub {,-?0\.0*e\+00$} $value "" value
            if {![regexp $number $value]} {
                dict lappend figures $name [list unparsed "$log line $line_number: [string trim $line]"]
            } else {
                dict lappend figures $name [list $value "$log line $line_number"]
            }
        }
    }
    dict set run figures $folder $figures
    return $figures
}

proc ::datasheet::figure {state config bench point name} {
    upvar 1 $state run
    set figures [figures run $config $bench $point]
    set key [string tolower $name]
    set folder [file join [dict get $run root] $config spec $bench $point]
    if {![dict exists $figures $key]} {
        fail "no figure $name in the logs of $folder"
    }
    set printed [dict get $figures $key]
    foreach pair $printed {
        if {[lindex $pair 0] eq "unparsed"} {
            fail "figure $name is not a number in [lindex $pair 1]"
        }
    }
    set value [lindex $printed 0 0]
    foreach pair [lrange $printed 1 end] {
        if {[lindex $pair 0] != $value} {
            fail "figure $name is printed as $value and as [lindex $pair 0] in $folder"
        }
    }
    return $value
}

# Electrical characteristics
# A row with no value yet keeps its line, with "not measured" in place of numbers.
proc ::datasheet::characteristics {state config} {
    upvar 1 $state run
    set path [file join [config_folder run $config] spec table.md]
    set lines [list \
        "| Parameter | Limit | Worst | Unit | At | Least | Greatest | Status |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach cells [read_table $path] {
        lassign $cells about limit worst unit where least greatest status
        if {$worst eq ""} {
            set worst "not measured"
            lassign [lrepeat 3 \u2013] where least greatest
        } elseif {$where eq "" || $least eq "" || $greatest eq ""} {
            fail "$path has a worst value with no place, least or greatest for: $about"
        }
        if {$unit eq ""} {
            fail "$path has no unit for: $about"
        }
        set cells [list $about $limit $worst $unit [place $where] $least $greatest $status]
        lappend lines "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |"
    }
    return [join $lines \n]
}

# Plot data
# Each reader returns {title {x y ...}} for one run, the columns as lists.
proc ::datasheet::point_title {point} {
    if {[regexp {^(.+)_temp_([-+0-9.]+)$} $point -> corner temperature]} {
        return "$corner, $temperature \u00b0C"
    }
    return $point
}

proc ::datasheet::trim_data {state config point prefix suffix} {
    upvar 1 $state run
    set temperatures {}
    set values {}
    foreach temperature $::trim::temperatures {
        lappend temperatures $temperature
        lappend values [figure run $config trim $point ${prefix}[string map {- m} "t$temperature"]$suffix]
    }
    return [list [point_title $point] $temperatures $values]
}

# The model bench's trimmed error at each of its 1024-cycle conversions
proc ::datasheet::model_data {state config point} {
    upvar 1 $state run
    set temperatures {}
    set values {}
    for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
        lappend temperatures $temperature
        lappend values [figure run $config model $point error_[string map {- m} "t$temperature"]_degc]
    }
    return [list "model, [point_title $point]" $temperatures $values]
}

proc ::datasheet::table_columns {path columns} {
    if {![file exists $path]} {
        fail "no data file $path"
    }
    if {[catch {measure::read_table $path $columns} table]} {
        fail [regsub {^measure: } $table ""]
    }
    return $table
}

proc ::datasheet::startup_data {state config point} {
    upvar 1 $state run
    set path [file join [run_folder run $config startup $point] currents.txt]
    lassign [table_columns $path 4] times ptat reference
    return [list [point_title $point] \
        [lmap time $times {expr {$time * 1e6}}] \
        [lmap current $ptat {expr {$current * 1e6}}] \
        [lmap current $reference {expr {$current * 1e6}}]]
}

# wrdata writes the frequency once with wr_singlescale and before each vector
# without it, and both copies must agree.
proc ::datasheet::loop_data {state config point} {
    upvar 1 $state run
    set path [file join [run_folder run $config loop $point] loop_gain.txt]
    if {![file exists $path]} {
        fail "no data file $path"
    }
    if {[catch {measure::read_table $path} table]} {
        fail [regsub {^measure: } $table ""]
    }
    switch [llength $table] {
        3 {
            lassign $table frequencies gain phase
        }
        4 {
            lassign $table frequencies gain again phase
            foreach one $frequencies other $again {
                if {$one != $other} {
                    fail "$path has two frequency columns that differ"
                }
            }
        }
        default {
            fail "$path has [llength $table] columns, not 3 or 4"
        }
    }
    return [list [point_title $point] $frequencies $gain $phase]
}

# gnuplot
# Data goes in as inline blocks, so each plot is one script and no data file is
# left behind. Anything that gnuplot prints is taken as a failure, since its
# warnings mean an empty or odd range.
proc ::datasheet::gnuplot {script path} {
    variable plot_limit
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set text [join [list \
        "set terminal pngcairo size 800,420 font \"sans,9\" linewidth 1.2" \
        "set output \"$path\"" \
        "set grid lc rgb \"#dddddd\"" \
        "set lmargin at screen 0.08" \
        "set rmargin at screen 0.69" \
        "set key at screen 0.71, graph 1 left top Left reverse" \
        $script] \n]
    set script_path [file rootname $path].gp
    set channel [open $script_path w]
    fconfigure $channel -encoding utf-8
    puts $channel $text
    close $channel
    if {[catch {exec gnuplot $script_path 2>@1} output] || [string trim $output] ne ""} {
        fail "gnuplot failed on [file tail $path]: $output"
    }
    if {![file exists $path]} {
        fail "gnuplot wrote no [file tail $path]"
    }
    if {[file size $path] > $plot_limit} {
        fail "[file tail $path] is [file size $path] bytes, over $plot_limit"
    }
}

proc ::datasheet::block {name columns} {
    set rows [list "\$$name << EOD"]
    set length [llength [lindex $columns 0]]
    for {set k 0} {$k < $length} {incr k} {
        lappend rows [join [lmap column $columns {lindex $column $k}] " "]
    }
    lappend rows EOD
    return [join $rows \n]
}

proc ::datasheet::plot_script {kind runs} {
    set blocks {}
    set curves {}
    set k 0
    foreach data $runs {
        incr k
        lappend blocks [block data$k [lrange $data 1 end]]
    }
    switch $kind {
        trim_error - trim_ratio - model_error {
            set label [expr {$kind eq "trim_ratio" ? "frequency ratio" : "error after trim (\u00b0C)"}]
            set k 0
            foreach data $runs {
                incr k
                lappend curves "\$data$k using 1:2 with linespoints pointtype 7 pointsize 0.6 title \"[lindex $data 0]\" noenhanced"
            }
            return [join [list {*}$blocks \
                "set xlabel \"temperature (\u00b0C)\"" \
                "set ylabel \"$label\"" \
                "set xrange \[-45:130\]" \
                "plot [join $curves {, }]"] \n]
        }
        startup {
            set k 0
            foreach data $runs {
                incr k
                lappend curves "\$data$k using 1:2 with lines linetype $k title \"PTAT, [lindex $data 0]\" noenhanced"
                lappend curves "\$data$k using 1:3 with lines linetype $k dashtype 2 title \"reference, [lindex $data 0]\" noenhanced"
            }
            return [join [list {*}$blocks \
                "set xlabel \"time (\u00b5s)\"" \
                "set ylabel \"generator current (\u00b5A)\"" \
                "plot [join $curves {, }]"] \n]
        }
        loop {
            set gain {}
            set phase {}
            set k 0
            foreach data $runs {
                incr k
                lappend gain "\$data$k using 1:2 with lines linetype $k title \"[lindex $data 0]\" noenhanced"
                lappend phase "\$data$k using 1:3 with lines linetype $k notitle"
            }
            return [join [list {*}$blocks \
                "set logscale x" \
                "set format x \"10^{%T}\"" \
                "set multiplot layout 2,1" \
                "set ylabel \"loop gain (dB)\"" \
                "plot [join $gain {, }]" \
                "unset key" \
                "set xlabel \"frequency (Hz)\"" \
                "set ylabel \"loop phase (\u00b0)\"" \
                "plot [join $phase {, }]" \
                "unset multiplot"] \n]
        }
    }
}

proc ::datasheet::plot {state kind config points} {
    upvar 1 $state run
    variable plots
    if {$kind ni $plots} {
        fail "no plot $kind; the plots are [join $plots {, }]"
    }
    if {$points eq {}} {
        fail "plot $kind names no run"
    }
    set runs {}
    foreach point $points {
        switch $kind {
            trim_error {lappend runs [trim_data run $config $point error_ _degc]}
            trim_ratio {lappend runs [trim_data run $config $point ratio_ ""]}
            model_error {lappend runs [model_data run $config $point]}
            startup {lappend runs [startup_data run $config $point]}
            loop {lappend runs [loop_data run $config $point]}
        }
    }
    set name "[dict get $run stem]_$kind.png"
    if {[dict exists $run plots $name]} {
        fail "plot $kind is asked for twice"
    }
    set scratch [file join [dict get $run scratch] $name]
    gnuplot [plot_script $kind $runs] $scratch
    dict set run plots $name $scratch
    return $name
}

# Placeholders
proc ::datasheet::fill {state words} {
    upvar 1 $state run
    set form ""
    if {[string index [lindex $words end] 0] eq "%"} {
        set form [lindex $words end]
        set words [lrange $words 0 end-1]
    }
    set arguments [lrange $words 1 end]
    switch -- [lindex $words 0] {
        row {
            if {[llength $arguments] ni {2 3}} {
                fail "row takes CONFIG ROW and a field"
            }
            lassign $arguments config name field
            set row [row run $config $name]
            set value [formatted [dict get $row value] [expr {$form eq "" ? "%.4g" : $form}]]
            switch -- $field {
                "" {
                    return "$value [dict get $row unit] at [dict get $row where] ([netlist_word $row])"
                }
                value {return $value}
                unit - where - limit {return [dict get $row $field]}
                corner {return [lindex [split [dict get $row where] " ,"] 0]}
                netlist {return [netlist_word $row]}
                default {fail "row has no field $field"}
            }
        }
        figure {
            if {[llength $arguments] != 4} {
                fail "figure takes CONFIG BENCH RUN NAME"
            }
            return [formatted [figure run {*}$arguments] $form]
        }
        table {
            if {[llength $arguments] != 1 || $form ne ""} {
                fail "table takes CONFIG"
            }
            return [characteristics run [lindex $arguments 0]]
        }
        source {
            if {[llength $arguments] != 0 || $form ne ""} {
                fail "source takes nothing"
            }
            return [source_commit]
        }
        plot {
            if {[llength $arguments] < 3 || $form ne ""} {
                fail "plot takes KIND CONFIG RUN..."
            }
            return [plot run [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]]
        }
        default {
            fail "unknown placeholder [lindex $words 0]"
        }
    }
}

# The commit that the run folders were made from, as git names it in the project
# An uncommitted change in the tree is said, since the figures then belong to no commit.
proc ::datasheet::source_commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        fail "source: git names no commit in $root"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "source: git status failed in $root"
    }
    if {[string trim $changes] ne ""} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

proc ::datasheet::strip_comments {text} {
    while {[set start [string first "<!--" $text]] >= 0} {
        set end [string first "-->" $text $start]
        if {$end < 0} {
            fail "a comment opened at character $start is never closed"
        }
        incr end 3
        if {[string index $text $end] eq "\n"} {
            incr end
        }
        set text [string replace $text $start $end-1]
    }
    return $text
}

# Whole template
# Comments in the template are dropped first, so the syntax notes at its top may
# hold placeholders. Every placeholder is tried, and all that fail are named.
proc ::datasheet::generate {template output root command} {
    set text [strip_comments [read_text $template]]

    set scratch [file join [file dirname $output] .datasheet[pid]]
    file mkdir $scratch
    set run [dict create root $root used {} rows {} figures {} plots {} scratch $scratch \
        stem [file rootname [file tail $output]]]
    set errors {}
    set filled ""
    set start 0
    foreach {whole inner} [regexp -all -inline -indices {\{\{([^{}]*)\}\}} $text] {
        append filled [string range $text $start [lindex $whole 0]-1]
        set placeholder [string range $text {*}$whole]
        set words [regexp -all -inline {\S+} [string range $text {*}$inner]]
        if {[catch {fill run $words} value options]} {
            if {[dict get $options -errorcode] ne {DATASHEET}} {
                file delete -force $scratch
                return -options $options $value
            }
            lappend errors "$placeholder: $value"
            set value ""
        }
        append filled $value
        set start [expr {[lindex $whole 1] + 1}]
    }
    append filled [string range $text $start end]
    foreach line [split $filled \n] {
        if {[string first "\{\{" $line] >= 0 || [string first "\}\}" $line] >= 0} {
            lappend errors "an unclosed placeholder near: [string trim $line]"
        }
    }
    if {$errors ne {}} {
        file delete -force $scratch
        fail "placeholders not filled in $template\n  [join $errors "\n  "]"
    }

    set folders [lmap config [lsort [dict keys [dict get $run used]]] {dict get $run used $config}]
    set notice "<!-- Generated by `$command` from the run folders [join $folders {, }]. Edit the template and run it again. -->"
    dict for {name path} [dict get $run plots] {
        file rename -force $path [file join [file dirname $output] $name]
    }
    file delete -force $scratch
    set channel [open $output w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel "$notice\n$filled"
    close $channel
    return [dict keys [dict get $run plots]]
}

proc ::datasheet::main {arguments} {
    variable root
    set template [file join $root doc datasheet_template.md]
    set output [file join $root doc datasheet.md]
    set folder build/signoff
    set given $arguments
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -template {set arguments [lassign $arguments template]}
            -out {set arguments [lassign $arguments output]}
            default {
                if {[string index $word 0] eq "-" || $arguments ne {}} {
                    puts stderr "usage: tclsh scripts/datasheet.tcl ?-template FILE? ?-out FILE? ?SIGNOFF_FOLDER?"
                    exit 2
                }
                set folder $word
            }
        }
    }
    if {![file isdirectory $folder]} {
        puts stderr "datasheet: no signoff folder $folder"
        exit 1
    }
    set command [join [list tclsh scripts/datasheet.tcl {*}$given]]
    if {[catch {generate $template $output $folder $command} plots options]} {
        if {[dict get $options -errorcode] ne {DATASHEET}} {
            return -options $options $plots
        }
        puts stderr "datasheet: $plots"
        exit 1
    }
    puts "wrote $output"
    foreach name $plots {
        puts "wrote [file join [file dirname $output] $name]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    datasheet::main $::argv
}
