# ==========================================================================
#  verilog.test -- Liberty reader and Verilog model writer
# ==========================================================================
# Models are written under build/test/verilog. verilog_good.lib grades its
# tables so that every entry differs; its header gives the scheme.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set run   [file join $root build test verilog]
set good  [file join $cases verilog_good.lib]
source [file join $root char verilog.tcl]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# library node of Liberty TEXT
proc library_of {text} {
    return [lindex [ivdo::liberty::parse $text] 0]
}

# model text of the one cell of the good case
proc good_model {} {
    set library [ivdo::liberty::read $::good]
    return [ivdo::verilog::module $library ivdo__test_or2_1 verilog_good.lib]
}

# the comment lines under a model's banner, joined into one text
proc header_note {text} {
    set note {}
    foreach line [lrange [split $text \n] 3 end] {
        if {![string match "//*" $line]} {
            break
        }
        lappend note [string range $line 3 end]
    }
    return [join $note " "]
}

# lines between specify and endspecify, trimmed
proc specify_lines {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "endspecify"} {
            set inside 0
        }
        if {$inside} {
            lappend lines $line
        }
        if {$line eq "specify"} {
            set inside 1
        }
    }
    return $lines
}

# writer from the command line; returns exit status and output
proc writer {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root char verilog.tcl] {*}$args \
            2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "verilog.tcl: $output"
        }
        set status [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# Icarus on FILES; a missing iverilog is an error, so the test fails
proc iverilog {args} {
    if {[auto_execok iverilog] eq ""} {
        error "iverilog not found on PATH"
    }
    return [exec iverilog {*}$args 2>@1]
}

# ==========================================================================
#  Reader
# ==========================================================================

test liberty-pins {signal pins in file order, pg_pin left out} -body {
    set cell [ivdo::liberty::cell [ivdo::liberty::read $good] ivdo__test_or2_1]
    set names {}
    foreach pin [ivdo::liberty::pins $cell] {
        lappend names [lindex [ivdo::liberty::args $pin] 0] \
            [ivdo::liberty::attribute $pin direction]
    }
    list $names [ivdo::liberty::pin_attribute $cell X function] \
        [ivdo::liberty::pin_attribute $cell CLK clock]
} -result {{A0 input A1 input CLK input X output} CLK&(A0|A1) true}

test liberty-timings {related pin, type and sense of every timing group} -body {
    set library [ivdo::liberty::read $good]
    set pin [ivdo::liberty::pin [ivdo::liberty::cell $library ivdo__test_or2_1] X]
    set found {}
    foreach arc [ivdo::liberty::timings $pin $library] {
        lappend found [list [dict get $arc related_pin] [dict get $arc timing_type] \
            [dict get $arc timing_sense] [lsort [dict keys [dict get $arc tables]]]]
    }
    join $found \n
} -result [join {
    {A0 combinational positive_unate {cell_rise rise_transition}}
    {A1 combinational positive_unate {cell_fall cell_rise}}
    {CLK rising_edge {} {cell_rise rise_transition}}
    {CLK falling_edge {} {cell_fall fall_transition}}
} \n]

test liberty-table {indexes and rows as numbers, corner entries} -body {
    set library [ivdo::liberty::read $good]
    set pin [ivdo::liberty::pin [ivdo::liberty::cell $library ivdo__test_or2_1] X]
    set table [dict get [lindex [ivdo::liberty::timings $pin $library] 0] tables cell_rise]
    set values [dict get $table values]
    list [dict get $table index_1] [dict get $table index_2] [llength $values] \
        [lindex $values 0 0] [lindex $values 0 4] [lindex $values 4 0]
} -result {{0.01 0.04 0.12 0.43 1.5} {0.0005 0.002 0.009 0.04 0.17} 5 1.0 1.04 1.4}

test liberty-template-index {table without indexes takes its template's} -body {
    set library [ivdo::liberty::read $good]
    set pin [ivdo::liberty::pin [ivdo::liberty::cell $library ivdo__test_or2_1] X]
    set table [dict get [lindex [ivdo::liberty::timings $pin $library] 1] tables cell_fall]
    list [dict get $table index_1] [lindex [dict get $table values] 2 2]
} -result {{0.01 0.04 0.12 0.43 1.5} 3.22}

test liberty-garbled {attribute without its colon names file and line} -body {
    ivdo::liberty::read [file join $cases verilog_garbled.lib]
} -returnCodes error \
    -result "liberty: [file join $cases verilog_garbled.lib]:8: expected : or ( after direction, found 'input'"

test liberty-unclosed {unbalanced brace names the open group's line} -body {
    ivdo::liberty::read [file join $cases verilog_unclosed.lib]
} -returnCodes error \
    -result "liberty: [file join $cases verilog_unclosed.lib]:5: group library (ivdo_test) is not closed"

test liberty-unterminated {unterminated string names its line} -body {
    ivdo::liberty::read [file join $cases verilog_unterminated.lib]
} -returnCodes error \
    -result "liberty: [file join $cases verilog_unterminated.lib]:9: unterminated string"

test liberty-missing {missing file fails} -body {
    ivdo::liberty::read [file join $cases verilog_absent.lib]
} -returnCodes error -result "liberty: [file join $cases verilog_absent.lib]: no such file"

# ==========================================================================
#  Functions
# ==========================================================================

test verilog-function-or {CLK&(A0|A1)} -body {
    ivdo::verilog::translate "CLK&(A0|A1)" {A0 A1 CLK}
} -result {CLK & (A0 | A1)}

test verilog-function-not {!A and postfix A'} -body {
    list [ivdo::verilog::translate "!A" {A}] [ivdo::verilog::translate "A'" {A}] \
        [ivdo::verilog::translate "!(A|B)" {A B}]
} -result {~A ~A {~(A | B)}}

test verilog-function-space {A B and A*B are AND, A+B is OR} -body {
    list [ivdo::verilog::translate "A B" {A B}] [ivdo::verilog::translate "A*B+C" {A B C}] \
        [ivdo::verilog::translate "A (B|C)" {A B C}]
} -result {{A & B} {(A & B) | C} {A & (B | C)}}

test verilog-function-xor {Liberty binds ^ before &, so it is bracketed} -body {
    ivdo::verilog::translate "A^B&C" {A B C}
} -result {(A ^ B) & C}

test verilog-function-constant {constants become 1'b0 and 1'b1} -body {
    ivdo::verilog::translate "A|0" {A}
} -result {A | 1'b0}

test verilog-function-unbalanced {open parenthesis fails} -body {
    ivdo::verilog::translate "CLK&(A0|A1" {A0 A1 CLK}
} -returnCodes error -result {function "CLK&(A0|A1": unbalanced parentheses}

test verilog-function-close {stray closing parenthesis fails} -body {
    ivdo::verilog::translate "A0|A1)" {A0 A1}
} -returnCodes error -result {function "A0|A1)": unbalanced parentheses}

test verilog-function-unknown-pin {pin that is not an input fails} -body {
    ivdo::verilog::translate "A0|B" {A0 A1}
} -returnCodes error -result {function "A0|B": B is not an input pin}

test verilog-function-character {unknown operator fails} -body {
    ivdo::verilog::translate "A0 % A1" {A0 A1}
} -returnCodes error -result {function "A0 % A1": unexpected '%'}

test verilog-function-dangling {operator without operand fails} -body {
    ivdo::verilog::translate "A0|" {A0}
} -returnCodes error -result {function "A0|": ends where an operand is expected}

# ==========================================================================
#  Models
# ==========================================================================

# Every middle entry is BASE.22 and its neighbours differ in the last two
# digits, so these lines hold only for index 2 of both indexes, rise first.
test verilog-specify-middle {middle entry, rise then fall, edge arcs merged} -body {
    specify_lines [good_model]
} -result {{(A0 +=> X) = (1.22, 1.22);} {(A1 +=> X) = (2.22, 3.22);} {(CLK => X) = (4.22, 5.22);}}

test verilog-ports {ports and declarations in Liberty order} -body {
    set text [good_model]
    regexp {module ivdo__test_or2_1 \(([^;]*)\);} $text - ports
    set declared [regexp -all -inline -line {^ +(?:input|output) +\S+;} $text]
    list [string map {, ""} $ports] [lmap line $declared {string trim $line}]
} -result {{
    A0
    A1
    CLK
    X
} {{input  A0;} {input  A1;} {input  CLK;} {output X;}}}

test verilog-assign {function as continuous assignment} -body {
    regexp -line -inline {^ +assign .*$} [good_model]
} -result {{    assign X = CLK & (A0 | A1);}}

test verilog-header {banner, source, generator and table entry} -body {
    set lines [split [good_model] \n]
    set note [header_note [good_model]]
    list [lindex $lines 1] \
        [string match "Generated from verilog_good.lib by char/verilog.tcl; do not edit.*" $note] \
        [string match "*(index_1 entry 2 of 0..4 and index_2 entry 2 of 0..4)*" $note] \
        [string match "*time_unit \"1ns\" to ns.*" $note] \
        [regexp {[0-9]{4}-[0-9]{2}-[0-9]{2}} $note]
} -result {{//  ivdo__test_or2_1.v -- functional model with delays from its Liberty} 1 1 1 0}

test verilog-picoseconds {time_unit 1ps is converted to ns} -body {
    set text [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [slurp $good]]
    set library [library_of $text]
    lindex [specify_lines [ivdo::verilog::module $library ivdo__test_or2_1 picoseconds]] 0
} -result {(A0 +=> X) = (0.00122, 0.00122);}

test verilog-time-unit {time_unit that is not a Liberty unit fails} -body {
    set text [string map {{time_unit : "1ns"} {time_unit : "2ns"}} [slurp $good]]
    ivdo::verilog::module [library_of $text] ivdo__test_or2_1 two
} -returnCodes error -match glob -result {liberty: *: time_unit "2ns" is not 1, 10 or 100 of ps, ns or us}

test verilog-no-function {output without function fails} -body {
    set path [file join $cases verilog_no_function.lib]
    ivdo::verilog::module [ivdo::liberty::read $path] ivdo__test_buf_1 $path
} -returnCodes error \
    -result "liberty: [file join $cases verilog_no_function.lib]:9: output X of ivdo__test_buf_1 has no function"

test verilog-values-count {row shorter than index_2 fails} -body {
    set path [file join $cases verilog_values_count.lib]
    ivdo::verilog::module [ivdo::liberty::read $path] ivdo__test_buf_1 $path
} -returnCodes error \
    -result "liberty: [file join $cases verilog_values_count.lib]:15: cell_rise has a row of 2 values, its indexes call for 3"

test verilog-no-delay {arc without cell_rise or cell_fall fails} -body {
    set path [file join $cases verilog_no_delay.lib]
    ivdo::verilog::module [ivdo::liberty::read $path] ivdo__test_buf_1 $path
} -returnCodes error \
    -result "liberty: [file join $cases verilog_no_delay.lib]:12: arc A -> X has no cell_rise or cell_fall table"

# The good case with VREF held as a signal input, as the characteriser
# writes a held pin: a capacitance, no arc, outside the function.
proc held_model {} {
    set text [string map [list "    pin (X) \{" \
        "    pin (VREF) \{ direction : input; capacitance : 0.006; \}\n    pin (X) \{"] \
        [slurp $::good]]
    return [ivdo::verilog::module [library_of $text] ivdo__test_or2_1 held]
}

test verilog-held-port {a held input is a port in Liberty order} -body {
    set text [held_model]
    regexp {module ivdo__test_or2_1 \(([^;]*)\);} $text - ports
    set declared [regexp -all -inline -line {^ +(?:input|output) +\S+;} $text]
    list [regexp -all -inline {\S+} [string map {, ""} $ports]] [lmap line $declared {string trim $line}]
} -result {{A0 A1 CLK VREF X} {{input  A0;} {input  A1;} {input  CLK;} {input  VREF;} {output X;}}}

test verilog-held-function {a held input enters neither function nor specify} -body {
    set text [held_model]
    list [regexp -line -inline {^ +assign .*$} $text] [specify_lines $text]
} -result {{{    assign X = CLK & (A0 | A1);}} {{(A0 +=> X) = (1.22, 1.22);} {(A1 +=> X) = (2.22, 3.22);} {(CLK => X) = (4.22, 5.22);}}}

# The good case as a domino cell: A1 loses its cell_fall, so X falls only
# on CLK's falling edge. MAP edits the text further.
proc domino_text {{map {}}} {
    set text [slurp $::good]
    if {![regsub {\s*/\* indexes from the template \*/\s*cell_fall \(test_delay_5x5\) \{[^\}]*\}} \
            $text "" text]} {
        error "verilog_good.lib has no cell_fall of A1 to take out"
    }
    return [string map $map $text]
}

proc domino_model {{map {}}} {
    return [ivdo::verilog::module [library_of [domino_text $map]] ivdo__test_or2_1 domino]
}

test verilog-domino-specify {a domino output: data paths while CLK is high, from the input's rise, rise delay alone} -body {
    specify_lines [domino_model]
} -result {{if (CLK) (posedge A0 => (X +: A0)) = 1.22;} {if (CLK) (posedge A1 => (X +: A1)) = 2.22;} {(CLK => X)                         = (4.22, 5.22);}}

test verilog-domino-body {a domino output is the domino primitive on clock and function} -body {
    set text [domino_model]
    list [regexp -all -line -inline {^ +(?:assign|ivdo__udp_domino) .*$} $text] \
        [regexp -all {primitive ivdo__udp_domino \(Q, C, F\);} $text]
} -result {{{    ivdo__udp_domino domino_X (X, CLK, CLK & (A0 | A1));}} 1}

test verilog-domino-note {the header says the model holds X} -body {
    string match "*Liberty lowers X only on CLK's falling edge, so the model holds X: it rises with its function and stays high until CLK falls.*" \
        [header_note [domino_model]]
} -result 1

test verilog-domino-static {an A fall arc after or before the clock's fall arc keeps the output static} -body {
    set library [ivdo::liberty::read $good]
    set pin [ivdo::liberty::pin [ivdo::liberty::cell $library ivdo__test_or2_1] X]
    set arcs [ivdo::liberty::timings $pin $library]
    list [ivdo::verilog::release $arcs] [ivdo::verilog::release [lreverse $arcs]]
} -result {{} {}}

test verilog-domino-two-clocks {falling_edge arcs of two pins keep the output static} -body {
    set library [library_of [domino_text]]
    set pin [ivdo::liberty::pin [ivdo::liberty::cell $library ivdo__test_or2_1] X]
    set arcs [ivdo::liberty::timings $pin $library]
    set other [lindex $arcs end]
    dict set other related_pin A0
    list [ivdo::verilog::release $arcs] [ivdo::verilog::release [linsert $arcs 0 $other]] \
        [ivdo::verilog::release [concat $arcs [list $other]]]
} -result {CLK {} {}}

test verilog-domino-function {a domino output whose function is not CLK ANDed with the rest fails} -body {
    domino_model {{function : "CLK&(A0|A1)"} {function : "CLK|A0|A1"}}
} -returnCodes error -match glob \
    -result {liberty: *: output X falls only on CLK's falling edge, but its function is not CLK ANDed with the rest}

test verilog-domino-function-order {CLK may stand anywhere in the AND} -body {
    regexp -line -inline {^ +ivdo__udp_domino .*$} [domino_model {{function : "CLK&(A0|A1)"} {function : "(A0|A1)&CLK"}}]
} -result {{    ivdo__udp_domino domino_X (X, CLK, (A0 | A1) & CLK);}}

test verilog-domino-non-unate {a domino output's non-unate arc fails} -body {
    domino_model {positive_unate non_unate}
} -returnCodes error -match glob -result {liberty: *: arc A0 -> X is non_unate; a domino output's arcs must be unate}

# The committed models are written from the committed tt Liberty, as
# signoff compares them with the rebuilt ones.
test verilog-committed {the committed models are the writer's, byte for byte} -body {
    set source build/lib/ivdo__tt_025C_1v80.lib
    set library [ivdo::liberty::read [file join $root lib ivdo__tt_025C_1v80.lib]]
    lmap cell {ivdo__fd_or8_1 ivdo__dfd_or8_1} {
        expr {[ivdo::verilog::module $library $cell $source] eq [slurp [file join $root cells $cell.v]]}
    }
} -result {1 1}

# ==========================================================================
#  Command line and Icarus
# ==========================================================================

test verilog-command {writes OUTDIR/CELL.v equal to the module text} -setup {
    file delete -force $run
} -body {
    set result [writer $good $run]
    set written [slurp [file join $run ivdo__test_or2_1.v]]
    set library [ivdo::liberty::read $good]
    list $result [expr {$written eq [ivdo::verilog::module $library ivdo__test_or2_1 $good]}]
} -result {{0 {}} 1}

test verilog-command-missing {missing Liberty exits 1 and writes nothing} -setup {
    file delete -force $run
} -body {
    set path [file join $cases verilog_absent.lib]
    list {*}[writer $path $run] [file exists $run]
} -result [list 1 "verilog: liberty: [file join $cases verilog_absent.lib]: no such file" 0]

test verilog-command-garbled {garbled Liberty exits 1 with file and line} -setup {
    file delete -force $run
} -body {
    set path [file join $cases verilog_garbled.lib]
    list {*}[writer $path $run] [file exists $run]
} -result [list 1 "verilog: liberty: [file join $cases verilog_garbled.lib]:8:\
    expected : or ( after direction, found 'input'" 0]

test verilog-iverilog {model compiles in Icarus, plain and with specify} -setup {
    file delete -force $run
    writer $good $run
} -body {
    set model [file join $run ivdo__test_or2_1.v]
    list [iverilog -o /dev/null $model] [iverilog -g2012 -gspecify -o /dev/null $model]
} -result {{} {}}

# The bench prints each change of X; the specify delays must show as
# A1 rising 2.22 ns, CLK falling 5.22 ns and CLK rising 4.22 ns late.
test verilog-simulate {Icarus applies rise and fall delays in order} -setup {
    file delete -force $run
    writer $good $run
} -body {
    set program [file join $run bench.vvp]
    iverilog -g2012 -gspecify -o $program [file join $cases verilog_bench.v] \
        [file join $run ivdo__test_or2_1.v]
    set output [exec vvp -n $program 2>@1]
    regexp -all -inline -line {^[0-9.]+ [01x]$} $output
} -result {{1.220 0} {22.220 1} {35.220 0} {54.220 1}}

# The domino bench prints each change of X: A1's pulse in evaluation raises
# X 2.22 ns late and CLK's fall lowers it 5.22 ns late, with A1 rising at
# that fall; X stays low when CLK rises with no input high, and A0's rise
# raises it 1.22 ns late.
test verilog-simulate-domino {Icarus holds X from A1's rise until CLK falls} -setup {
    file delete -force $run
    file mkdir $run
    set handle [open [file join $run ivdo__test_or2_1.v] w]
    puts -nonewline $handle [domino_model]
    close $handle
} -body {
    set program [file join $run domino.vvp]
    iverilog -g2012 -gspecify -o $program [file join $cases verilog_domino_bench.v] \
        [file join $run ivdo__test_or2_1.v]
    set output [exec vvp -n $program 2>@1]
    regexp -all -inline -line {^[0-9.]+ [01x]$} $output
} -result {{5.220 0} {22.220 1} {35.220 0} {71.220 1} {85.220 0}}

# The domino primitive alone, through unknown levels: Q low stays low with
# C unknown and F low, Q high stays high with C high and F unknown, and
# every other unknown gives x.
test verilog-udp-domino-unknown {the domino primitive's rows with unknown inputs} -setup {
    file delete -force $run
    file mkdir $run
    set lines [list {*}[split $ivdo::verilog::udp_domino \n] "module udp_bench;" \
        "    reg c = 0, f = 0;" "    wire q;" "    ivdo__udp_domino u (q, c, f);" "    initial begin"]
    foreach {c f} {0 0  x 0  1 1  1 x  x 0  0 0  1 x  x 1  0 1} {
        lappend lines "        #1 c = 1'b$c; f = 1'b$f;" "        #1 \$display(\"%b%b %b\", c, f, q);"
    }
    lappend lines "    end" "endmodule" ""
    set handle [open [file join $run udp_bench.v] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
} -body {
    set program [file join $run udp.vvp]
    iverilog -o $program [file join $run udp_bench.v]
    regexp -all -inline -line {^[01x]{2} [01x]$} [exec vvp -n $program 2>@1]
} -result {{00 0} {x0 0} {11 1} {1x 1} {x0 x} {00 0} {1x x} {x1 x} {01 0}}

cleanupTests
