package require Tcl 8.6

namespace eval reader {
    variable text ""
    variable newlines {}
    variable tokens {}
    variable next 0
}

proc fail {message} {
    return -code error -errorcode VERILOG $message
}

proc reader::line {position} {
    variable newlines
    return [expr {[lsearch -integer -sorted -bisect $newlines [expr {$position - 1}]] + 2}]
}

proc reader::fail_at {position message} {
    fail "line [line $position]: $message"
}

# tokens
# Every character lands in some match, so a stray one comes out as a single-character token
# that no rule below accepts.
proc reader::tokenize {} {
    variable text
    variable newlines
    variable tokens
    set newlines {}
    foreach range [regexp -all -inline -indices \n $text] {
        lappend newlines [lindex $range 0]
    }
    set pattern {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|[A-Za-z0-9_.+\-]+|[(){}:;,]|\\[ \t]*\r?\n|\s+|.}
    set tokens {}
    set expected 0
    foreach range [regexp -all -inline -indices $pattern $text] {
        lassign $range first last
        if {$first != $expected} {
            error "tokenizer skipped text at $expected"
        }
        set expected [expr {$last + 1}]
        set word [string range $text $first $last]
        switch -regexp -- $word {
            {^".*"$} {lappend tokens string [string range $word 1 end-1] $first}
            {^/\*} {}
            {^[A-Za-z0-9_.+\-]+$} {lappend tokens word $word $first}
            {^[(){}:;,]$} {lappend tokens $word $word $first}
            {^\s+$} - {^\\[ \t]*\r?\n$} {}
            {^"$} {fail_at $first "unterminated string"}
            {^/$} {
                if {[string index $text $last+1] eq "*"} {
                    fail_at $first "unterminated comment"
                }
                fail_at $first "unexpected character '/'"
            }
            default {fail_at $first "unexpected character '$word'"}
        }
    }
    lappend tokens end "" [string length $text]
}

proc reader::peek {} {
    variable tokens
    variable next
    return [lindex $tokens [expr {3 * $next}]]
}

proc reader::wanted {kind} {
    switch -- $kind {
        word {return "a name"}
        string {return "a string"}
        end {return "end of file"}
        default {return "'$kind'"}
    }
}

proc reader::found {kind value} {
    switch -- $kind {
        string {
            if {[string length $value] > 40} {
                set value "[string range $value 0 36]..."
            }
            return "\"$value\""
        }
        end {return "end of file"}
        default {return "'$value'"}
    }
}

proc reader::take {args} {
    variable tokens
    variable next
    lassign [lrange $tokens [expr {3 * $next}] [expr {3 * $next + 2}]] kind value position
    if {[llength $args] && $kind ni $args} {
        set choices {}
        foreach choice $args {
            lappend choices [wanted $choice]
        }
        fail_at $position "expected [join $choices { or }], found [found $kind $value]"
    }
    incr next
    return [list $kind $value $position]
}

# statements
# group:     name (args) { statements }
# attribute: name : value ;
# complex:   name (args) ;
proc reader::statement {} {
    lassign [take word] - name position
    lassign [take : (] kind
    if {$kind eq ":"} {
        lassign [take word string] - value
        take {;}
        return [list attribute $name $value $position]
    }
    set arguments {}
    if {[peek] ne ")"} {
        while 1 {
            lappend arguments [lindex [take word string] 1]
            if {[peek] ne ","} break
            take ,
        }
    }
    take )
    lassign [take \{ {;}] kind
    if {$kind eq ";"} {
        if {$name eq "include_file"} {
            fail_at $position "include_file is not handled"
        }
        return [list complex $name $arguments $position]
    }
    set body {}
    while {[peek] ne "\}"} {
        if {[peek] eq "end"} {
            fail_at $position "group $name ([join $arguments {, }]) is not closed"
        }
        lappend body [statement]
    }
    take \}
    return [list group $name $arguments $body $position]
}

proc reader::parse {content} {
    variable text $content
    variable next 0
    tokenize
    set library [statement]
    if {[lindex $library 0] ne "group" || [lindex $library 1] ne "library"} {
        fail_at [lindex $library end] "expected a library group"
    }
    lassign [take end] - - -
    return $library
}

# queries on parsed groups
proc reader::groups {group type} {
    set found {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend found $item
        }
    }
    return $found
}

proc reader::items {group kind name} {
    set found {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq $kind && [lindex $item 1] eq $name} {
            lappend found $item
        }
    }
    return $found
}

# value of a simple attribute, or the default when it is absent
proc reader::attribute {group name args} {
    set found [items $group attribute $name]
    if {[llength $found] > 1} {
        fail_at [lindex $found 1 end] "$name given twice"
    }
    if {[llength $found] == 1} {
        return [lindex $found 0 2]
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    fail_at [lindex $group end] "[describe $group] has no $name"
}

proc reader::describe {group} {
    return "[lindex $group 1] ([join [lindex $group 2] {, }])"
}

# tables
proc reader::numbers {text position what} {
    set numbers {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![string is double -strict $field]} {
            fail_at $position "$what holds '$field', not a number"
        }
        lappend numbers $field
    }
    return $numbers
}

proc reader::templates {library} {
    set templates {}
    foreach item [lindex $library 3] {
        if {[lindex $item 0] eq "group" && [string match *_template [lindex $item 1]]} {
            dict set templates [lindex $item 2 0] $item
        }
    }
    return $templates
}

# indices come from the table itself, else from its template
proc reader::table {templates group} {
    set position [lindex $group end]
    set name [lindex $group 2 0]
    set template {}
    if {[dict exists $templates $name]} {
        set template [dict get $templates $name]
    } elseif {$name ne "scalar" && [llength [items $group complex index_1]] == 0} {
        fail_at $position "[describe $group] has no indices and no template $name"
    }

    set indices {}
    for {set axis 1} 1 {incr axis} {
        set source $group
        if {![llength [items $group complex index_$axis]]} {
            set source $template
        }
        set found [items $source complex index_$axis]
        if {![llength $found]} break
        if {[llength $found] > 1} {
            fail_at [lindex $found 1 end] "index_$axis given twice"
        }
        lassign [lindex $found 0] - - arguments where
        if {[llength $arguments] != 1} {
            fail_at $where "index_$axis needs one quoted list"
        }
        set index [numbers [lindex $arguments 0] $where index_$axis]
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {$high <= $low} {
                fail_at $where "index_$axis is not ascending ($low then $high)"
            }
        }
        lappend indices $index
    }

    set found [items $group complex values]
    if {[llength $found] != 1} {
        fail_at $position "[describe $group] needs one values attribute, has [llength $found]"
    }
    lassign [lindex $found 0] - - rows where
    set width 1
    set total 1
    if {[llength $indices]} {
        set width [llength [lindex $indices end]]
    }
    foreach index $indices {
        set total [expr {$total * [llength $index]}]
    }
    set values {}
    if {[llength $rows] == 1} {
        set values [numbers [lindex $rows 0] $where values]
        if {[llength $values] != $total} {
            fail_at $where "values of [describe $group] has [llength $values] entries, its indices need $total"
        }
    } else {
        if {[llength $rows] * $width != $total} {
            fail_at $where "values of [describe $group] has [llength $rows] rows, its indices need [expr {$total / $width}]"
        }
        set count 0
        foreach row $rows {
            incr count
            set entries [numbers $row $where values]
            if {[llength $entries] != $width} {
                fail_at $where "row $count of [describe $group] has [llength $entries] entries, its last index has $width"
            }
            lappend values {*}$entries
        }
    }
    return [list $indices $values]
}

# every table in the file is checked, read or not
proc reader::check_tables {templates group} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] ne "group"} continue
        if {[string match *_template [lindex $item 1]]} continue
        if {[llength [items $item complex values]]} {
            table $templates $item
        }
        check_tables $templates $item
    }
}

# boolean functions
# Liberty binds ^ tighter than & (! ' first, | + last), Verilog binds & tighter than ^,
# so the expression is parsed to a tree and written back with its own parentheses.
namespace eval logic {
    variable symbols {}
    variable next 0
}

proc logic::lex {expression} {
    variable symbols {}
    variable next 0
    set length [string length $expression]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $expression $index]
        if {[string is space $character]} {
            lappend symbols space
        } elseif {$character in {! ' & * | + ^ ( )}} {
            lappend symbols $character
        } elseif {[regexp -start $index {\A[A-Za-z_][A-Za-z0-9_]*} $expression name]} {
            lappend symbols [list name $name]
            incr index [expr {[string length $name] - 1}]
        } elseif {$character in {0 1} && ![string is alnum -strict [string index $expression $index+1]]} {
            lappend symbols [list constant $character]
        } else {
            fail "unknown character '$character' in \"$expression\""
        }
    }
    set cleaned {}
    foreach symbol $symbols {
        if {$symbol eq "space" && [lindex $cleaned end] eq "space"} continue
        lappend cleaned $symbol
    }
    set symbols {}
    foreach symbol $cleaned before [lrange [linsert $cleaned 0 {}] 0 end-1] after [lrange $cleaned 1 end] {
        if {$symbol ne "space"} {
            lappend symbols $symbol
            continue
        }
        # a space between two operands is an and
        set ends [expr {[lindex $before 0] in {name constant} || $before in {) '}}]
        set starts [expr {[lindex $after 0] in {name constant} || $after in {( !}}]
        if {$ends && $starts} {
            lappend symbols &
        }
    }
}

proc logic::peek {} {
    variable symbols
    variable next
    return [lindex $symbols $next]
}

proc logic::advance {} {
    variable next
    incr next
}

proc logic::parse {expression} {
    variable symbols
    variable next
    lex $expression
    if {![llength $symbols]} {
        fail "empty expression"
    }
    set tree [either]
    if {$next < [llength $symbols]} {
        fail "unbalanced or unparsed expression \"$expression\""
    }
    return $tree
}

proc logic::either {} {
    set tree [both]
    while {[peek] in {| +}} {
        advance
        set tree [list or $tree [both]]
    }
    return $tree
}

proc logic::both {} {
    set tree [exclusive]
    while {[peek] in {& *}} {
        advance
        set tree [list and $tree [exclusive]]
    }
    return $tree
}

proc logic::exclusive {} {
    set tree [inverted]
    while {[peek] eq "^"} {
        advance
        set tree [list xor $tree [inverted]]
    }
    return $tree
}

proc logic::inverted {} {
    if {[peek] eq "!"} {
        advance
        return [list not [inverted]]
    }
    set tree [operand]
    while {[peek] eq "'"} {
        advance
        set tree [list not $tree]
    }
    return $tree
}

proc logic::operand {} {
    variable symbols
    variable next
    set symbol [peek]
    if {[lindex $symbol 0] in {name constant}} {
        advance
        return $symbol
    }
    if {$symbol eq "("} {
        advance
        set tree [either]
        if {[peek] ne ")"} {
            fail "unbalanced parentheses"
        }
        advance
        return $tree
    }
    if {$next >= [llength $symbols]} {
        fail "expression ends early"
    }
    fail "unexpected '$symbol'"
}

proc logic::names {tree} {
    switch -- [lindex $tree 0] {
        name {return [list [lindex $tree 1]]}
        constant {return {}}
        not {return [names [lindex $tree 1]]}
        default {return [concat [names [lindex $tree 1]] [names [lindex $tree 2]]]}
    }
}

proc logic::verilog {tree} {
    lassign $tree operator left right
    switch -- $operator {
        name {return $left}
        constant {return "1'b$left"}
        not {
            if {[lindex $left 0] eq "name"} {
                return "~[lindex $left 1]"
            }
            if {[lindex $left 0] eq "constant"} {
                return "~1'b[lindex $left 1]"
            }
            return "~([verilog $left])"
        }
    }
    set symbol [dict get {and & or | xor ^} $operator]
    set terms {}
    foreach term [list $left $right] {
        set text [verilog $term]
        if {[lindex $term 0] in {and or xor} && [lindex $term 0] ne $operator} {
            set text "($text)"
        }
        lappend terms $text
    }
    return [join $terms " $symbol "]
}

# a boolean of the cell's inputs, in Verilog
proc logic::translate {expression inputs} {
    set tree [parse $expression]
    foreach name [names $tree] {
        if {$name ni $inputs} {
            fail "\"$expression\" names $name, which is not an input"
        }
    }
    return [verilog $tree]
}

# verilog module of one cell
proc place {group text} {
    return "line [reader::line [lindex $group end]]: $text"
}

proc verilog_name {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
}

proc cell_module {library cell source} {
    set templates [reader::templates $library]
    set name [lindex $cell 2 0]
    set where [place $cell "cell $name"]
    if {[llength [lindex $cell 2]] != 1 || ![verilog_name $name]} {
        fail "$where: the cell name is not a Verilog name"
    }
    foreach type {bus bundle} {
        if {[llength [reader::groups $cell $type]]} {
            fail "$where: $type groups are not handled"
        }
    }

    # pins
    set pins [reader::groups $cell pin]
    if {![llength $pins]} {
        fail "$where: no pins"
    }
    set ports {}
    set inputs {}
    set outputs {}
    set declarations {}
    foreach pin $pins {
        set pin_name [lindex $pin 2 0]
        set here [place $pin "cell $name, pin $pin_name"]
        if {[llength [lindex $pin 2]] != 1 || ![verilog_name $pin_name]} {
            fail "$here: not one Verilog name"
        }
        if {$pin_name in $ports} {
            fail "$here: pin given twice"
        }
        set direction [reader::attribute $pin direction ""]
        switch -- $direction {
            input {
                lappend inputs $pin_name
                if {[llength [reader::groups $pin timing]]} {
                    fail "$here: timing on an input is not handled"
                }
            }
            output {lappend outputs $pin_name $pin}
            "" {fail "$here: no direction"}
            default {fail "$here: direction $direction is not handled"}
        }
        lappend ports $pin_name
        lappend declarations "  $direction $pin_name;"
    }

    # functions and paths
    set assigns {}
    set paths {}
    set seen {}
    foreach {output pin} $outputs {
        set here [place $pin "cell $name, pin $output"]
        set function [reader::attribute $pin function ""]
        if {$function eq ""} {
            fail "$here: output without function"
        }
        try {
            set expression [logic::translate $function $inputs]
        } trap VERILOG message {
            fail "$here: function: $message"
        }
        lappend assigns "  assign $output = $expression;"

        foreach timing [reader::groups $pin timing] {
            set here [place $timing "cell $name, timing of $output"]
            set type [reader::attribute $timing timing_type combinational]
            if {$type ne "combinational"} {
                fail "$here: timing_type $type is not handled"
            }
            set related [regexp -all -inline {\S+} [reader::attribute $timing related_pin ""]]
            if {![llength $related]} {
                fail "$here: no related_pin"
            }
            set condition ""
            set when [reader::attribute $timing when ""]
            if {[llength [reader::items $timing attribute when]]} {
                try {
                    set condition [logic::translate $when $inputs]
                } trap VERILOG message {
                    fail "$here: when: $message"
                }
            }
            set delays {}
            foreach table {cell_rise cell_fall} {
                set found [reader::groups $timing $table]
                if {[llength $found] != 1} {
                    fail "$here: [llength $found] $table tables, expected one"
                }
                lassign [reader::table $templates [lindex $found 0]] indices values
                if {[llength $indices] != 2} {
                    fail "$here: $table has [llength $indices] indices, expected index_1 and index_2"
                }
                lappend delays [format %.6g [lindex $values 0]]
            }
            foreach input $related {
                if {$input ni $inputs} {
                    fail "$here: related_pin $input is not an input"
                }
                set key [list $input $output $condition]
                if {$key in $seen} {
                    set state [expr {$condition eq "" ? "without when" : "when \"$when\""}]
                    fail "$here: second timing group from $input $state"
                }
                lappend seen $key
                set path "($input => $output) = ([join $delays {, }]);"
                if {$condition ne ""} {
                    set path "if ($condition) $path"
                }
                lappend paths "    $path"
            }
        }
    }

    set lines [list \
        "// generated by `tclsh char/verilog.tcl` from $source, do not edit" \
        "`timescale 1ns/1ps" \
        "`celldefine"]
    if {[llength $paths]} {
        lappend lines "// path delays: (cell_rise, cell_fall) at index (1,1), least input transition and output load"
    }
    lappend lines "module $name ([join $ports {, }]);" {*}$declarations "" {*}$assigns
    if {[llength $paths]} {
        lappend lines "" "  specify" {*}$paths "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh char/verilog.tcl LIBERTY OUTDIR"
    }
    lassign $arguments source folder
    if {[catch {open $source r} channel]} {
        fail "cannot read $source: $channel"
    }
    try {
        fconfigure $channel -encoding iso8859-1
        set content [read $channel]
    } on error message {
        fail "cannot read $source: $message"
    } finally {
        close $channel
    }

    if {[catch {
        set library [reader::parse $content]
        set unit [reader::attribute $library time_unit 1ns]
        if {$unit ne "1ns"} {
            fail "time_unit is $unit, the modules are written in 1ns"
        }
        reader::check_tables [reader::templates $library] $library
        set modules {}
        foreach cell [reader::groups $library cell] {
            set name [lindex $cell 2 0]
            if {[dict exists $modules $name]} {
                fail "[place $cell "cell $name"]: given twice"
            }
            dict set modules $name [cell_module $library $cell $source]
        }
        if {![dict size $modules]} {
            fail "no cells"
        }
    } message options]} {
        if {[dict get $options -errorcode] eq "VERILOG"} {
            fail "$source: $message"
        }
        return -options $options $message
    }

    # every module is complete before the first file is written
    if {[catch {file mkdir $folder} message]} {
        fail "cannot create $folder: $message"
    }
    dict for {name text} $modules {
        set target [file join $folder $name.v]
        set partial [file join $folder .$name.v.[pid]]
        try {
            set channel [open $partial w]
            puts -nonewline $channel $text
            close $channel
            file rename -force $partial $target
        } on error message {
            catch {close $channel}
            file delete $partial
            fail "cannot write $target: $message"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message options]} {
        if {[dict get $options -errorcode] eq "VERILOG"} {
            puts stderr "verilog.tcl: $message"
        } else {
            puts stderr "verilog.tcl: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
}
