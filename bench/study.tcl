# ==========================================================================
#  study.tcl -- study bench: one ngspice session a subject and corner
# ==========================================================================
# usage: tclsh bench/study.tcl SUBJECT [-corner C] [-netlist FILE]... [-dir D]
#            [-from extracted|schematic] [-vref RULE] [-sweep STEP_V]
#            [-edge PS]
#
# Outside signoff the subject's netlist is build/extracted/SUBJECT.spice,
# or cells/SUBJECT.spice with -from schematic; the kit cells are always
# the extracted ones. -vref sets the VREF rule, a value or an expression
# of vdd. -edge sets the data inputs' edges, 20 % to 80 % in ps, in every
# run but UNA's; the default is 50 ps, as for the clock and UNA pulses.
# Under signoff the corner, netlist, header and folder come from its
# SIGNOFF_ variables, and -from schematic adds cells/SUBJECT.spice to its
# netlist. Figures go to stdout as 'name = value'; the session log and the
# per-input values go to the run folder. A subject that probes DYN also
# has its stuck operating point, a second ngspice run.

namespace eval ivdo::study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $ivdo::study::root bench stimulus.tcl]
source [file join $ivdo::study::root bench figures.tcl]
source [file join $ivdo::study::root sim session.tcl]
source [file join $ivdo::study::root sim corners.tcl]
source [file join $ivdo::study::root char cells.tcl]

namespace eval ivdo::study {
    variable load_farads 5e-15
    variable hold_level  0.2
    variable driver      sky130_fd_sc_hd__clkbuf_4

    # ngspice maximum steps: edges and the long holds
    variable fine_step   5e-12
    variable coarse_step 1e-6

    # static power is the mean over the last part of each held state
    variable static_share 0.05

    # kick run: charge put on X per volt of VDD, C/V
    variable kick_charge 3e-15

    # The kick's charge check: the charge that reached X over the pulse,
    # X's rise on its capacitance plus what the channels from X to ground
    # took meanwhile, must be the stated one within this share. X's
    # capacitance is read at kick_frequency, near the pulse's own rate. At
    # tt and ss_100C_1v60 on the extracted cell the reading is 0.3 % low
    # and 0.1 % high. X's capacitance moves 3 % between 0.3 and 3 GHz, and
    # it is read with X low, while X rises by a quarter volt under the
    # pulse here and further in weaker forms of the study.
    variable kick_tolerance 0.10
    variable kick_frequency 1e9

    # Forms of the diode-footed OR8: the published reference form, a
    # schematic only, and the library form, measured on its schematic with
    # -from schematic and on its extracted netlist under signoff. VREF is
    # 1.0 V for the first and the rule the study chose, 1.1 V, for the
    # second; -vref sets another. The probed nets are labelled in the
    # layout, so the extracted netlist names them too. Where char/cells.tcl
    # describes a form as well, its pins and bias stand and the form adds
    # the bias pins, probes and runs that it lacks (subject).
    variable forms [dict create]
    foreach {form vref} {ivdo__dfd_or8_ref 1.0 ivdo__dfd_or8_1 1.1} {
        dict set forms $form [dict create \
            clock   CLK \
            data    {A0 A1 A2 A3 A4 A5 A6 A7} \
            output  X \
            bias    [list VPWR vdd VPB vdd VGND 0 VNB 0 VREF $vref] \
            probes  {dyn DYN kg KG} \
            extras  {long kick}]
    }

    # Kit trees: the subcircuit the bench writes around kit cells. The
    # kit's or4_1 and or2_1 netlists come from signoff extract.
    variable trees [dict create kit_or8 {
        cell     ivdo_kit_or8
        data     {A0 A1 A2 A3 A4 A5 A6 A7}
        output   X
        bias     {VPWR vdd VPB vdd VGND 0 VNB 0}
        parts    {sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or2_1}
        text {
.subckt ivdo_kit_or8 A0 A1 A2 A3 A4 A5 A6 A7 VGND VNB VPB VPWR X
XLOW  A0 A1 A2 A3 VGND VNB VPB VPWR LOW  sky130_fd_sc_hd__or4_1
XHIGH A4 A5 A6 A7 VGND VNB VPB VPWR HIGH sky130_fd_sc_hd__or4_1
XOUT  LOW HIGH VGND VNB VPB VPWR X sky130_fd_sc_hd__or2_1
.ends ivdo_kit_or8
}
        ports {
            sky130_fd_sc_hd__or4_1 {A B C D VGND VNB VPB VPWR X}
            sky130_fd_sc_hd__or2_1 {A B VGND VNB VPB VPWR X}
        }
    }]
}

# ==========================================================================
#  subjects
# ==========================================================================

# What the bench needs of a subject: cell, clock ({} if none), data pins,
# output, bias, the subcircuits its netlists must hold, any text of its
# own, internal nodes it probes (role -> node) and the runs it adds to
# the four of every subject (long, kick).
proc ivdo::study::subject {name} {
    variable trees
    variable forms
    variable driver
    if {[dict exists $trees $name]} {
        set tree [dict get $trees $name]
        return [dict create cell [dict get $tree cell] clock {} \
            data [dict get $tree data] output [dict get $tree output] \
            bias [dict get $tree bias] needs [dict get $tree parts] \
            text [dict get $tree text] ports [dict get $tree ports] \
            probes {} extras {}]
    }
    set described [expr {$name in [ivdo::char::cells::names]}]
    if {!$described && ![dict exists $forms $name]} {
        error "study: no subject '$name' (subjects: [lsort -unique [concat [ivdo::char::cells::names] [dict keys $forms] [dict keys $trees]]])"
    }
    set subject [dict create cell $name needs [list $name $driver] text {} ports {} \
        probes {} extras {}]
    if {$described} {
        set description [ivdo::char::cells::get $name]
        foreach key {clock data output bias} {
            dict set subject $key [dict get $description $key]
        }
    }
    if {![dict exists $forms $name]} {
        return $subject
    }

    # the form: everything where the cell is not described, else what the
    # description lacks, which must agree with it where both state it
    set form [dict get $forms $name]
    foreach key {clock data output} {
        if {$described && [list {*}[dict get $subject $key]] ne [list {*}[dict get $form $key]]} {
            error "study: $name has $key '[dict get $subject $key]' in char/cells.tcl and '[dict get $form $key]' in the bench's forms"
        }
        dict set subject $key [dict get $form $key]
    }
    dict for {pin value} [dict get $form bias] {
        if {[dict exists $subject bias $pin]} {
            same_level $name $pin [dict get $subject bias $pin] $value
        } else {
            dict set subject bias $pin $value
        }
    }
    dict set subject probes [dict get $form probes]
    dict set subject extras [dict get $form extras]
    return $subject
}

# Two bias rules of one pin, from the two tables, must give one level at
# two supplies, which tells a fixed level from one that follows vdd.
proc ivdo::study::same_level {cell pin described formed} {
    foreach vdd {1.0 2.0} {
        set a [ivdo::char::cells::volts $cell "bias of pin $pin" $described $vdd]
        set b [ivdo::char::cells::volts $cell "bias of pin $pin" $formed $vdd]
        if {abs($a - $b) > 1e-9} {
            error "study: $cell has bias '$described' on $pin in char/cells.tcl and '$formed' in the bench's forms"
        }
    }
}

# runs of a subject's deck: t (timing), s (static), h (hold), u (UNA),
# then l (long evaluation) and k (kick on X) where it has them
proc ivdo::study::runs {subject} {
    set runs {t s h u}
    foreach {extra run} {long l kick k} {
        if {$extra in [dict get $subject extras]} {
            lappend runs $run
        }
    }
    return $runs
}

# ngspice name of an internal node of the cell by its role
proc ivdo::study::probe {subject role} {
    if {![dict exists $subject probes $role]} {
        error "study: [dict get $subject cell] has no $role node to probe"
    }
    return "xdut.[string tolower [dict get $subject probes $role]]"
}

# lines of a netlist file, continuation lines joined to the line before
proc ivdo::study::netlist_lines {path} {
    if {![file readable $path]} {
        error "study: netlist $path not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# .subckt ports of every subcircuit in some netlist files
proc ivdo::study::subcircuits {files} {
    set found [dict create]
    set where [dict create]
    foreach path $files {
        foreach line [netlist_lines $path] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line - name ports]} {
                set key [string tolower $name]
                if {[dict exists $where $key]} {
                    error "study: $name is defined in [dict get $where $key] and again in $path"
                }
                dict set where $key $path
                dict set found $key [regexp -all -inline {\S+} $ports]
            }
        }
    }
    return $found
}

# device lines of the subject's cell in the netlists, lower case
proc ivdo::study::cell_lines {subject files} {
    set cell [string tolower [dict get $subject cell]]
    set found {}
    set inside 0
    foreach path $files {
        foreach line [netlist_lines $path] {
            set line [string tolower $line]
            if {[regexp {^\s*\.subckt\s+(\S+)} $line - name]} {
                set inside [expr {$name eq $cell}]
            } elseif {[regexp {^\s*\.ends} $line]} {
                set inside 0
            } elseif {$inside && ![regexp {^\s*[*.]} $line]} {
                lappend found $line
            }
        }
    }
    return $found
}

# Every net a subject probes must be a net of its cell in the netlists: a
# schematic names them all, an extracted cell only those labelled in its
# layout. Words of the cell's device lines, lower case.
proc ivdo::study::probed_nets {subject files} {
    set nets {}
    foreach line [cell_lines $subject $files] {
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] < 0} {
                lappend nets $word
            }
        }
    }
    dict for {role net} [dict get $subject probes] {
        if {[string tolower $net] ni $nets} {
            error "study: [dict get $subject cell] has no net $net in its netlist to probe ($role); an extracted cell names only the nets labelled in its layout"
        }
    }
}

# ==========================================================================
#  deck
# ==========================================================================

# supply nodes of the bias pins: {pin node} and the sources {node volts}
proc ivdo::study::supplies {subject vdd} {
    set nodes [dict create]
    set sources [dict create]
    dict for {pin value} [dict get $subject bias] {
        set volts [ivdo::char::cells::volts [dict get $subject cell] "bias of pin $pin" $value $vdd]
        if {$value eq "0"} {
            dict set nodes $pin 0
        } elseif {$value eq "vdd"} {
            dict set nodes $pin vpwr
            dict set sources vpwr $volts
        } else {
            set node [string tolower $pin]
            dict set nodes $pin $node
            dict set sources $node $volts
        }
    }
    return [list $nodes $sources]
}

# a supply source is named after its node
proc ivdo::study::source_name {node} {
    return [string toupper [expr {[string match v* $node] ? $node : "v$node"}]]
}

# instance line with ports mapped by name
proc ivdo::study::instance {name cell ports map} {
    set nodes {}
    foreach port $ports {
        if {![dict exists $map $port]} {
            error "study: port $port of $cell has no node"
        }
        lappend nodes [dict get $map $port]
    }
    return "$name [join $nodes] $cell"
}

# pwl source on its own node, with continuation lines
proc ivdo::study::pwl_source {name node points} {
    set lines [list "$name $node 0 pwl("]
    for {set i 0} {$i < [llength $points]} {incr i 8} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 7}]]]"
    }
    lappend lines "+ )"
    return $lines
}

# Ramp of one run's waveform on a pin group: the data inputs take the
# input edge, but the UNA pulses keep the 50 ps edges of plan section 7.3,
# and the clock keeps its own, since it drives a clkbuf_4
proc ivdo::study::ramp {run group} {
    if {$group eq "in" && $run ne "u"} {
        return $ivdo::stimulus::input_ramp
    }
    return $ivdo::stimulus::ramp
}

# The whole deck. Runs are t (timing), s (static), h (hold) and u (UNA);
# each pin is driven by the sum of every run's waveform times that run's
# selector, and only one run's selectors are non-zero at a time.
proc ivdo::study::deck {subject header files vdd waves} {
    variable load_farads
    variable driver
    set cell   [dict get $subject cell]
    set clock  [dict get $subject clock]
    set data   [dict get $subject data]
    set output [dict get $subject output]

    set known [subcircuits $files]
    foreach needed [dict get $subject needs] {
        if {![dict exists $known [string tolower $needed]]} {
            error "study: no netlist holds $needed (read: $files)"
        }
    }
    probed_nets $subject $files
    dict for {part ports} [dict get $subject ports] {
        if {[dict get $known [string tolower $part]] ne $ports} {
            error "study: $part has ports [dict get $known [string tolower $part]], not $ports"
        }
    }
    if {[dict get $subject text] ne ""} {
        regexp -nocase {\.subckt\s+\S+\s+([^\n]*)} [dict get $subject text] - ports
        set ports [regexp -all -inline {\S+} $ports]
    } else {
        set ports [dict get $known [string tolower $cell]]
    }

    lassign [supplies $subject $vdd] nodes sources
    set lines [list "* study bench of $cell" {*}$header ".option method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15"]
    foreach path $files {
        lappend lines ".include \"[file normalize $path]\""
    }
    if {[dict get $subject text] ne ""} {
        lappend lines {*}[split [string trim [dict get $subject text]] \n]
    }

    # supplies
    dict for {node volts} $sources {
        lappend lines "[source_name $node] $node 0 [expr {$node eq "vpwr" ? "{vdd}" : $volts}]"
    }
    set runs [runs $subject]
    foreach run $runs {
        foreach group {clk in} {
            lappend lines "VSEL_${run}_$group sel_${run}_$group 0 0"
        }
    }

    # waveforms and the pin drivers
    set pins $data
    if {$clock ne ""} {
        set pins [concat [list $clock] $data]
    }
    foreach pin $pins {
        set group [expr {$pin eq $clock ? "clk" : "in"}]
        set node  [expr {$pin eq $clock ? "clkin" : [string tolower $pin]}]
        set terms {}
        foreach run $runs {
            set wave [string tolower "w_${run}_$pin"]
            lappend lines {*}[pwl_source V[string toupper $wave] $wave \
                [ivdo::stimulus::pwl [dict get $waves $run $pin] [ramp $run $group]]]
            lappend terms "v(sel_${run}_$group)*v($wave)"
        }
        lappend lines "B[string toupper $node] $node 0 V = [join $terms { + }]"
    }

    # clock driver, loaded and unloaded, each on its own supply
    set map [dict create]
    foreach port $ports {
        if {$port in $data || $port eq $clock || $port eq $output} {
            dict set map $port [string tolower $port]
        } elseif {[dict exists $nodes $port]} {
            dict set map $port [dict get $nodes $port]
        }
    }
    if {$clock ne ""} {
        set buffer [dict get $known [string tolower $driver]]
        foreach {name supply out} {XDRIVE vclk clk XSPARE vclk0 clk0} {
            lappend lines "[source_name $supply] $supply 0 {vdd}"
            set pins [dict create A clkin VGND 0 VNB 0 VPB $supply VPWR $supply X $out]
            lappend lines [instance $name $driver $buffer $pins]
        }
    }
    lappend lines [instance XDUT $cell $ports $map]
    lappend lines "CLOAD [string tolower $output] 0 $load_farads"

    # kick: a current into X, the unit pulse times the selector in A. IKICK
    # puts 1 A of AC on X for its capacitance, and RKICK holds X low at that
    # operating point; elsewhere it is 1e18 ohm, a thousandth of gmin.
    if {"k" in $runs} {
        lappend lines {*}[pwl_source VW_KICK w_kick [ivdo::stimulus::pwl [dict get $waves kick]]]
        lappend lines "VSEL_K_KICK sel_k_kick 0 0"
        lappend lines "BKICK 0 kick I = v(sel_k_kick)*v(w_kick)"
        lappend lines "VKICK kick [string tolower $output] 0"
        lappend lines "IKICK 0 kick dc 0 ac 1"
        lappend lines "RKICK kick 0 1e18"
    }
    lappend lines ".end" ""
    return [join $lines \n]
}

# ==========================================================================
#  runs
# ==========================================================================

# Times need twelve digits: a nanosecond edge sits on a millisecond hold.
proc ivdo::study::fmt {value} {
    return [format %.12g $value]
}

# Set the selectors of one run, every other one to 0; a kick run also
# sets the kick current, A.
proc ivdo::study::select {session subject run clock_volts input_volts {kick_amps 0}} {
    set runs [runs $subject]
    if {$run ni $runs} {
        error "study: [dict get $subject cell] has no run $run"
    }
    set lines {}
    foreach other $runs {
        foreach group {clk in} {
            set volts 0
            if {$other eq $run} {
                set volts [expr {$group eq "clk" ? $clock_volts : $input_volts}]
            }
            lappend lines "alter @vsel_${other}_$group\[dc\] = [fmt $volts]"
        }
    }
    if {"k" in $runs} {
        lappend lines "alter @vsel_k_kick\[dc\] = [fmt [expr {$run eq "k" ? $kick_amps : 0}]]"
    }
    ivdo::session::command $session [join $lines \n]
}

# Summed supply power, W, as the vector ptot. ngspice's current of a
# source flows into its positive node, so a supply that delivers reads
# negative. Static power counts the input drivers too, so that a path
# fed from an input pin is seen; switching energy leaves them out.
proc ivdo::study::power_vector {session subject sources {with_inputs 0}} {
    set terms {}
    dict for {node volts} $sources {
        lappend terms "v($node)*i([source_name $node])"
    }
    if {[dict get $subject clock] ne ""} {
        lappend terms "v(vclk)*i(vclk)" "-v(vclk0)*i(vclk0)"
    }
    if {$with_inputs} {
        foreach pin [dict get $subject data] {
            set node [string tolower $pin]
            lappend terms "v($node)*i(b$node)"
        }
    }
    ivdo::session::command $session "let ptot = -([join $terms { + }])"
}

proc ivdo::study::measure {session name text} {
    return [ivdo::session::measure $session "meas tran $name $text"]
}

# timing run: delays, clock charge, energies, power, precharge levels
proc ivdo::study::timing {session subject vdd sources roles cycles} {
    variable fine_step
    set clocked [expr {[dict get $subject clock] ne ""}]
    set out  [string tolower [dict get $subject output]]
    set half [fmt [expr {$vdd / 2.0}]]
    set period $ivdo::stimulus::period
    set quiet  $ivdo::stimulus::quiet

    select $session $subject t $vdd $vdd
    set stop [expr {$cycles * $period + $quiet}]
    ivdo::session::command $session "tran 1p [fmt $stop] 0 [fmt $fine_step]"
    power_vector $session $subject $sources

    # supply check: the deck's vdd is the one the figures use
    set supply [measure $session supply_v "find v(vpwr) at=[fmt $quiet]"]
    if {abs($supply - $vdd) > 1e-6 * $vdd} {
        error "study: VPWR is $supply V in the run, $vdd V in the bench"
    }

    # Delays from each input, each read inside its own evaluation; where X
    # does not cross there, the delay is the bound to the window's end
    set found [dict create bounded {}]
    set rising [expr {$clocked ? "evaluation" : "high"}]
    dict for {pin k} [dict get $roles tp] {
        set node [string tolower $pin]
        set rise [fmt [ivdo::stimulus::clock_rise $k]]
        set fall [fmt [ivdo::stimulus::clock_fall $k]]
        lassign [delay $session tp_$node $node rise rise $out \
            [window $session tp_$node $rising $k $half] $half] value bounded
        dict set found tp $pin $value
        if {$bounded} {
            dict lappend found bounded [list tp $pin]
        }

        # X's highest level while the clock source is high, which ends
        # before CLK falls at the cell and leaves out that edge's
        # feedthrough on X
        dict set found x_high $pin [measure $session xh_$node "max v($out) from=$rise to=$fall"]
        if {[dict exists $subject probes dyn]} {
            # DYN just before the input starts to fall
            set end [expr {[ivdo::stimulus::clock_fall $k] - $ivdo::stimulus::before_fall \
                - $ivdo::stimulus::input_ramp / 2.0}]
            dict set found dyn_low $pin [measure $session dl_$node \
                "find v([probe $subject dyn]) at=[fmt $end]"]
        }
        if {!$clocked} {
            lassign [delay $session tpf_$node $node fall fall $out \
                [window $session tpf_$node low $k $half] $half] value bounded
            dict set found tp_fall $pin $value
            if {$bounded} {
                dict lappend found bounded [list tp_fall $pin]
            }
        }
    }

    # energies and power, each window's ends at rest
    lassign [dict get $roles power] first count
    set windows [list power $first [expr {$first + $count}]]
    foreach role {idle switch} {
        set k [dict get $roles $role]
        lappend windows $role $k [expr {$k + 1}]
    }
    foreach {role begin end} $windows {
        set from [expr {[ivdo::stimulus::cycle_start $begin] + $quiet}]
        set to   [expr {[ivdo::stimulus::cycle_start $end] + $quiet}]
        foreach time [list $from $to] {
            ivdo::figures::settled "X at [fmt $time] s" \
                [measure $session x_rest "find v($out) at=[fmt $time]"] $vdd
        }
        set energy [measure $session e_$role "integ ptot from=[fmt $from] to=[fmt $to]"]
        if {$role eq "power"} {
            dict set found power_j $energy
            dict set found power_s [expr {($end - $begin) * $period}]
        } else {
            dict set found energy $role $energy
        }
    }
    if {!$clocked} {
        return $found
    }

    # clock charge over the rising edge of an idle cycle
    set k [dict get $roles idle]
    set from [fmt [expr {[ivdo::stimulus::clock_rise $k] - $ivdo::stimulus::charge_before}]]
    set to   [fmt [expr {[ivdo::stimulus::clock_rise $k] + $ivdo::stimulus::charge_after}]]
    ivdo::session::command $session "let iclk = i(vclk) - i(vclk0)"
    dict set found clock_charge [ivdo::figures::delivered \
        [measure $session q_clk "integ iclk from=$from to=$to"]]

    # delays from the clock, each input high, in their own evaluations
    dict for {pin k} [dict get $roles tclk] {
        set node [string tolower $pin]
        lassign [delay $session tclk_$node clk rise rise $out \
            [window $session tclk_$node evaluation $k $half] $half] value bounded
        dict set found tclk $pin $value
        if {$bounded} {
            dict lappend found bounded [list tclk $pin]
        }
    }

    # clock falling with inputs still high, read in the next precharge
    dict for {state k} [dict get $roles tpre] {
        lassign [delay $session tpre_$state clk fall fall $out \
            [window $session tpre_$state precharge $k $half] $half] value bounded
        dict set found tpre $state $value
        if {$bounded} {
            dict lappend found bounded [list tpre $state]
        }
    }

    # X over the end of precharge with inputs high
    set i 0
    dict for {state k} [dict get $roles prehigh] {
        set to   [ivdo::stimulus::precharge_end $k]
        set from [expr {$to - $ivdo::stimulus::prehigh_window}]
        dict set found prehigh $state [measure $session xp[incr i] \
            "max v($out) from=[fmt $from] to=[fmt $to]"]
    }
    return $found
}

# Window {start end} of cycle k (ivdo::stimulus::window); a clocked
# window ends where CLK at the cell crosses 50 % after the clock source's
# edge, so that it holds the cell's whole evaluation or precharge
proc ivdo::study::window {session name kind k half} {
    lassign [ivdo::stimulus::window $kind $k] start end
    set follow [dict get {evaluation fall precharge rise high {} low {}} $kind]
    if {$follow ne ""} {
        set end [measure $session ${name}_end "when v(clk)=$half $follow=1 td=[fmt $end]"]
    }
    return [list $start $end]
}

# One delay inside its window {start end}: from the trigger node crossing
# half VDD in the direction edge, the first such crossing after the
# window's start, to X crossing it in the direction sense (rise or fall)
# after that. Where X does not cross by the window's end, the delay is
# the bound, the time from the edge to the window's end: a lower bound of
# the real delay, so it fails any max row under it
# (ivdo::figures::windowed). Returns {delay bounded}.
proc ivdo::study::delay {session name trigger edge sense out window half} {
    lassign $window start end
    set from [fmt $start]
    set at [measure $session ${name}_edge "when v($trigger)=$half $edge=1 td=$from"]
    set at_edge [measure $session ${name}_level "find v($out) at=[fmt $at]"]
    set extreme [measure $session ${name}_peak \
        "[expr {$sense eq "rise" ? "max" : "min"}] v($out) from=[fmt $at] to=[fmt $end]"]
    set read [list ivdo::study::measure $session $name \
        "trig v($trigger) val=$half $edge=1 td=$from targ v($out) val=$half $sense=1 td=[fmt $at]"]
    return [ivdo::figures::windowed $sense $half $at_edge $extreme $at $end $read]
}

# static run: power of each held state, over the last part of its hold
proc ivdo::study::static {session subject vdd sources stops} {
    variable coarse_step
    variable static_share
    set clocked [expr {[dict get $subject clock] ne ""}]
    set hold $ivdo::stimulus::static_hold

    select $session $subject s $vdd $vdd
    set stop [lindex $stops end 1]
    ivdo::session::command $session "tran 10p [fmt $stop] 0 [fmt $coarse_step]"
    power_vector $session $subject $sources 1
    set found [dict create]
    set i 0
    foreach entry $stops {
        lassign $entry state time
        set from [expr {$time - $static_share * $hold}]
        dict set found $state [measure $session leak[incr i] \
            "avg ptot from=[fmt $from] to=[fmt $time]"]
    }
    return $found
}

# hold run: highest X through the hold, after the input edge settles
proc ivdo::study::hold {session subject vdd from to} {
    variable coarse_step
    variable hold_level
    set out [string tolower [dict get $subject output]]
    select $session $subject h $vdd [expr {$hold_level * $vdd}]
    ivdo::session::command $session "tran 10p [fmt $to] 0 [fmt $coarse_step]"
    return [measure $session hold_x "max v($out) from=[fmt $from] to=[fmt $to]"]
}

# Long run: the first input rises and stays high through the hold. X is
# read from the timing run's delay of that input plus the guard after the
# input's edge, so an evaluation that comes late reads low. Returns the
# least X.
proc ivdo::study::long {session subject vdd input to delay} {
    variable coarse_step
    set out [string tolower [dict get $subject output]]
    ivdo::figures::number "delay of the first input" $delay
    select $session $subject l $vdd $vdd
    ivdo::session::command $session "tran 10p [fmt $to] 0 [fmt $coarse_step]"
    set begin [expr {$input + $delay + $ivdo::stimulus::hold_guard}]
    set least [measure $session x_long "min v($out) from=[fmt $begin] to=[fmt $to]"]
    set first [measure $session x_long_begin "find v($out) at=[fmt $begin]"]
    return [ivdo::figures::long_least $first $least]
}

# Kick run: inputs low in the evaluation after one with A0 high, a charge
# of kick_charge times VDD put on X by a current pulse. Returns a dict:
# charge (C that reached X), capacitance (X's, F), peak (highest X),
# kg_before (KG just before the kick), kg_low (lowest KG from then on, to
# show that the NOR did not trip), and above (s that X spends above 10 %
# of VDD).
proc ivdo::study::kick {session subject files vdd begin end window} {
    variable fine_step
    variable kick_charge
    set out      [string tolower [dict get $subject output]]
    set kg       [probe $subject kg]
    set stated   [expr {$kick_charge * $vdd}]
    set level    [fmt [expr {0.1 * $vdd}]]
    set channels [ground_channels $subject $files]
    if {[llength $channels] > 0} {
        ivdo::session::command $session "save all [join $channels]"
    }

    # the same run without the kick first, for the charge check
    select $session $subject k $vdd $vdd 0
    ivdo::session::command $session "tran 1p [fmt $window] 0 [fmt $fine_step]"
    set quiet [kick_account $session $subject $channels $begin $end]
    select $session $subject k $vdd $vdd [expr {$stated / ($end - $begin)}]
    ivdo::session::command $session "tran 1p [fmt $window] 0 [fmt $fine_step]"
    set found [dict create]
    set before [fmt [expr {$begin - $ivdo::stimulus::ramp}]]
    dict set found kg_before [measure $session kg_before "find v($kg) at=$before"]
    dict set found kg_low [measure $session kg_low "min v($kg) from=$before to=[fmt $window]"]
    dict set found peak [measure $session x_peak "max v($out) from=$before to=[fmt $window]"]
    set rise {}
    set down {}
    set last [measure $session x_last "find v($out) at=[fmt $window]"]
    if {[dict get $found peak] > 0.1 * $vdd} {
        set rise [measure $session x_up "when v($out)=$level rise=1 td=$before"]
        if {$last < 0.1 * $vdd} {
            set down [measure $session x_down "when v($out)=$level fall=last"]
        }
    }
    dict set found above [kick_above [dict get $found peak] $rise $down $last $window $vdd]

    # the kick's account less the quiet run's, on X's capacitance
    lassign [kick_account $session $subject $channels $begin $end] swing removed
    set capacitance [kick_capacitance $session $subject]
    dict set found capacitance $capacitance
    dict set found charge [kick_charge [expr {$capacitance * ($swing - [lindex $quiet 0]) \
        + $removed - [lindex $quiet 1]}] $stated]
    return $found
}

# Over the pulse, from its start to its end: X's rise, V, and the charge
# the channels to ground took, C. The charge that reached X is the rise
# on X's capacitance plus that charge, each less its value in a run
# without the kick, which takes out CLKB's fall: it ends near the pulse
# at tt and overlaps it at ss, and couples into X through the X-CLKB
# capacitance. ngspice gives a kit transistor's drain current in the
# channel's own direction, positive either way, so it leaves X while X is
# above VGND's 0 V.
proc ivdo::study::kick_account {session subject channels begin end} {
    set out  [string tolower [dict get $subject output]]
    set from [fmt [expr {$begin - $ivdo::stimulus::ramp / 2.0}]]
    set to   [fmt [expr {$end + $ivdo::stimulus::ramp / 2.0}]]
    set removed 0.0
    if {[llength $channels] > 0} {
        ivdo::session::command $session \
            "let kick_out = ([join $channels { + }]) * (2 * (v($out) gt 0) - 1)"
        set removed [measure $session q_removed "integ kick_out from=$from to=$to"]
    }
    set swing [expr {[measure $session x_end "find v($out) at=$to"] \
        - [measure $session x_start "find v($out) at=$from"]}]
    return [list $swing $removed]
}

# Drain current vectors of the nfets whose channel joins X and VGND in the
# cell's netlist (MN and M5 in the dfd forms). A kit transistor is a
# subcircuit around one device named m and its model. Any other element
# there is not counted, so the charge it takes reads as lost.
proc ivdo::study::ground_channels {subject files} {
    if {![dict exists $subject bias VGND]} {
        error "study: [dict get $subject cell] has no VGND pin"
    }
    set ends [lsort [list [string tolower [dict get $subject output]] vgnd]]
    set vectors {}
    foreach line [cell_lines $subject $files] {
        if {![regexp {^\s*(x\S*)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(\S+)} $line - device drain source model]} continue
        if {[lsort [list $drain $source]] ne $ends} continue
        if {![string match *nfet* $model]} {
            error "study: $device joins X and VGND but is no nfet, whose current the kick check reads"
        }
        lappend vectors "@m.xdut.$device.m$model\[id\]"
    }
    return $vectors
}

# X's capacitance, F: the imaginary part of X's admittance at
# kick_frequency, at the operating point of the kick's evaluation (CLK
# high, inputs low) with X held at 0 V through 1 ohm, since a form with
# MN cut has nothing that holds X there. The clock wave's DC value, which
# only an operating point reads, is set for it and back to 0.
proc ivdo::study::kick_capacitance {session subject} {
    variable kick_frequency
    set out   [string tolower [dict get $subject output]]
    set clock "@vw_k_[string tolower [dict get $subject clock]]\[dc\]"
    set frequency [fmt $kick_frequency]
    ivdo::session::command $session "alter $clock = 1\nalter @rkick\[resistance\] = 1
ac lin 1 $frequency $frequency\nalter $clock = 0\nalter @rkick\[resistance\] = 1e18"
    ivdo::session::command $session "let kick_c = imag(1 / v($out)) / (2 * pi * real(frequency))"
    set capacitance [ivdo::session::value [ivdo::session::command $session "print kick_c"] kick_c]
    if {!($capacitance > 0)} {
        error "study: X's capacitance reads $capacitance F, not positive"
    }
    return $capacitance
}

# the charge that reached X must be the stated one, within kick_tolerance
proc ivdo::study::kick_charge {charge stated} {
    variable kick_tolerance
    ivdo::figures::number "kick charge" $charge
    if {abs($charge - $stated) > $kick_tolerance * abs($stated)} {
        error [format "study: the kick put %.4g C on X, not the stated %.4g C within %g %%" \
            $charge $stated [expr {100 * $kick_tolerance}]]
    }
    return $charge
}

# Time X spends above 10 % of VDD: none when the kick does not lift it
# there, because MN takes the charge away as it arrives; otherwise from
# its rise through that level to its fall back, or to the window's end
# when X is still above it there (last, X at the window's end; down is
# then not read and is empty).
proc ivdo::study::kick_above {peak rise down last window vdd} {
    foreach {what value} [list "X's peak" $peak "X at the window's end" $last "window" $window] {
        ivdo::figures::number $what $value
    }
    if {$peak <= 0.1 * $vdd} {
        return 0.0
    }
    ivdo::figures::number "X's rise" $rise
    if {$last >= 0.1 * $vdd} {
        return [expr {$window - $rise}]
    }
    ivdo::figures::number "X's fall" $down
    if {$down < $rise} {
        error "study: X falls through 10 % of VDD at $down s, before it rises at $rise s"
    }
    return [expr {$down - $rise}]
}

# one UNA probe: average of X less the average of the input pulse
proc ivdo::study::una_probe {session subject vdd from to amplitude} {
    variable fine_step
    set out   [string tolower [dict get $subject output]]
    set first [string tolower [lindex [dict get $subject data] 0]]
    select $session $subject u $vdd $amplitude
    ivdo::session::command $session "destroy all\ntran 1p [fmt $to] 0 [fmt $fine_step]"
    set noise  [measure $session avg_in "avg v($first) from=[fmt $from] to=[fmt $to]"]
    set output [measure $session avg_out "avg v($out) from=[fmt $from] to=[fmt $to]"]
    return [expr {$output - $noise}]
}

# ==========================================================================
#  stuck operating point
# ==========================================================================

namespace eval ivdo::study {
    # MP's trip point: the level of DYN at which MP drives into X held at
    # 0 V the current that takes X's own capacitance and the load to half
    # VDD within this time, from the input's edge to the clock source's
    # fall in an evaluation of the timing run
    variable trip_window [expr {$ivdo::stimulus::period / 2.0 - $ivdo::stimulus::after_clock}]

    # X's capacitance is the imaginary part of its admittance at this
    # frequency, Hz
    variable trip_frequency 1e9

    # DC step of DYN in the trip sweep, V; a 2 mV step moves the trip
    # point by under 0.2 mV at tt and ss
    variable trip_step 0.01
}

# W/L of MP: the pfets of the cell with their gate on DYN and a drain or
# source on the output, in parallel, all of one length
proc ivdo::study::mp_squares {subject files} {
    set cell   [dict get $subject cell]
    set dyn    [string tolower [dict get $subject probes dyn]]
    set output [string tolower [dict get $subject output]]
    set width  0.0
    set length {}
    foreach line [cell_lines $subject $files] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source - model
        if {![string match {[xm]*} $name] || ![string match *pfet* $model]} continue
        if {$gate ne $dyn || $output ni [list $drain $source]} continue
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word - key value]} {
                dict set parameters $key $value
            }
        }
        foreach key {m mult nf} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] ne "1"} {
                error "study: MP of $cell sets $key=[dict get $parameters $key], which the bench does not read ($line)"
            }
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "study: MP of $cell has no $key ($line)"
            }
            set $key [ivdo::figures::number "MP's $key" [dict get $parameters $key]]
            if {[set $key] <= 0} {
                error "study: MP of $cell has $key=[set $key], not above 0"
            }
        }
        if {$length ne "" && abs($l - $length) > 1e-9 * $length} {
            error "study: MP of $cell has lengths $length and $l"
        }
        set width  [expr {$width + $w}]
        set length $l
    }
    if {$width == 0} {
        error "study: $cell has no pfet with its gate on $dyn and a drain or source on $output"
    }
    return [expr {$width / $length}]
}

# Stuck operating point, an ngspice run of its own in folder/stuck. One
# copy of the cell has CLK and the first input high and X held at 0 V, so
# the keeper on DYN is fully on against one leg and the footer; DYN is
# read there, with MP's current into X and KG. A second copy, inputs low
# and X held at 0 V, gives X's capacitance by an AC point with DYN at VDD,
# and then has DYN driven from VDD down to find MP's trip point, where MP
# drives the current that takes that capacitance and the load to half VDD
# within trip_window. With a leg on, FOOT rises and the NOR takes KG low,
# so only leakage holds X down and MP lifts X once it conducts. Where KG
# stays up instead, as the reference form's inverter keeps it with FOOT
# low, MN holds X as well and this trip point leaves it out; kg shows
# which. Returns a dict of dyn, current, kg and trip (V, A),
# capacitance (F, X's own) and trip_current (A).
proc ivdo::study::stuck_op {subject header files vdd folder} {
    variable trip_window
    variable trip_frequency
    variable trip_step
    variable load_farads
    set cell   [dict get $subject cell]
    set clock  [dict get $subject clock]
    set data   [dict get $subject data]
    set output [dict get $subject output]
    foreach role {dyn kg} {
        probe $subject $role
        set $role [string tolower [dict get $subject probes $role]]
    }

    set known [subcircuits $files]
    if {![dict exists $known [string tolower $cell]]} {
        error "study: no netlist holds $cell (read: $files)"
    }
    probed_nets $subject $files
    set ports [dict get $known [string tolower $cell]]
    # the trip point is MP's, so the cell must have one MP
    mp_squares $subject $files
    lassign [supplies $subject $vdd] nodes sources

    set lines [list "* stuck operating point of $cell" {*}$header ".option gmin=1e-15 abstol=1e-15"]
    foreach path $files {
        lappend lines ".include \"[file normalize $path]\""
    }
    dict for {node volts} $sources {
        lappend lines "[source_name $node] $node 0 [expr {$node eq "vpwr" ? "{vdd}" : $volts}]"
    }
    lappend lines "VHIGH high 0 {vdd}"
    foreach {instance x first} {XSTUCK x_stuck high XTRIP x_trip 0} {
        set map [dict create]
        foreach port $ports {
            if {$port eq $clock} {
                dict set map $port high
            } elseif {$port eq [lindex $data 0]} {
                dict set map $port $first
            } elseif {$port in $data} {
                dict set map $port 0
            } elseif {$port eq $output} {
                dict set map $port $x
            } elseif {[dict exists $nodes $port]} {
                dict set map $port [dict get $nodes $port]
            }
        }
        lappend lines "V[string toupper $x] $x 0 dc 0 ac 1" [instance $instance $cell $ports $map]
    }

    # A top-level node named as an inner net of an instance is that net
    # in ngspice's flattened circuit, so this source drives XTRIP's DYN.
    lappend lines "VDYN xtrip.$dyn 0 {vdd}" \
        ".control" \
        "op" \
        "let dyn_stuck = v(xstuck.$dyn)" \
        "let mp_stuck = i(vx_stuck)" \
        "let kg_stuck = v(xstuck.$kg)" \
        "print dyn_stuck mp_stuck kg_stuck" \
        "ac lin 1 [fmt $trip_frequency] [fmt $trip_frequency]" \
        "let x_farads = -imag(i(vx_trip)) / (2 * pi * [fmt $trip_frequency])" \
        "let trip_amps = (x_farads + [fmt $load_farads]) * [fmt [expr {$vdd / 2.0}]] / [fmt $trip_window]" \
        "print x_farads trip_amps" \
        "dc vdyn [fmt $vdd] 0 -[fmt $trip_step]" \
        "let excess = i(vx_trip) - ac1.trip_amps" \
        "meas dc dyn_trip when excess=0 cross=1" \
        ".endc" ".end" ""
    set measures [ivdo::ngspice::run $folder stuck [join $lines \n] \
        {dyn_stuck mp_stuck kg_stuck x_farads trip_amps dyn_trip}]
    set farads [ivdo::figures::number "X's capacitance" [dict get $measures x_farads]]
    if {$farads <= 0} {
        error "study: X's capacitance in the stuck run is $farads F, not above 0"
    }
    return [dict create dyn [dict get $measures dyn_stuck] current [dict get $measures mp_stuck] \
        kg [dict get $measures kg_stuck] trip [dict get $measures dyn_trip] \
        capacitance $farads trip_current [dict get $measures trip_amps]]
}

# Figures of the stuck operating point, % of VDD: DYN with the keeper
# fully on, MP's trip point, and the margin of the first under the second
proc ivdo::study::stuck_figures {dyn trip vdd} {
    set stuck   [ivdo::figures::percent $dyn $vdd]
    set tripped [ivdo::figures::percent $trip $vdd]
    return [dict create dyn_stuck_pct $stuck mp_trip_pct $tripped \
        stuck_margin_pct [expr {$tripped - $stuck}]]
}

# ==========================================================================
#  figures
# ==========================================================================

proc ivdo::study::report {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Run every measurement in one session; returns a dict of figures in the
# units of their names, and writes the per-input values to the folder.
proc ivdo::study::run {name header files vdd folder {options {}}} {
    set subject [subject $name]
    if {[dict exists $options vref]} {
        if {![dict exists $subject bias VREF]} {
            error "study: $name has no VREF pin"
        }
        dict set subject bias VREF [dict get $options vref]
    }
    set clocked [expr {[dict get $subject clock] ne ""}]
    set data    [dict get $subject data]
    set clock   [dict get $subject clock]
    if {[dict exists $options edge]} {
        ivdo::stimulus::input_edge [dict get $options edge]
    } else {
        set ivdo::stimulus::input_ramp $ivdo::stimulus::ramp
    }

    # waveforms of every run
    lassign [ivdo::stimulus::timing_plan $data $clocked] plan roles
    set cycles [llength $plan]
    set edges [dict create]
    dict set edges t [ivdo::stimulus::input_edges $plan $data]
    lassign [ivdo::stimulus::static_plan $data $clocked] static_clock static_edges stops
    dict set edges s $static_edges
    lassign [ivdo::stimulus::hold_plan $data] hold_clock hold_edges hold_from hold_to
    dict set edges h $hold_edges
    lassign [ivdo::stimulus::una_plan $data] una_clock una_edges una_from una_to
    dict set edges u $una_edges
    if {$clocked} {
        dict set edges t $clock [ivdo::stimulus::clock_edges $cycles]
        dict set edges s $clock $static_clock
        dict set edges h $clock $hold_clock
        dict set edges u $clock $una_clock
    }
    set runs [runs $subject]
    if {"l" in $runs} {
        lassign [ivdo::stimulus::long_plan $data] long_clock long_edges long_input long_to
        dict set edges l $long_edges
        dict set edges l $clock $long_clock
    }
    if {"k" in $runs} {
        lassign [ivdo::stimulus::kick_plan $data] kick_clock kick_edges kick_pulse \
            kick_begin kick_end kick_window
        dict set edges k $kick_edges
        dict set edges k $clock $kick_clock
        dict set edges kick $kick_pulse
    }

    set deck [deck $subject $header $files $vdd $edges]
    lassign [supplies $subject $vdd] - sources
    set session [ivdo::session::start [file join $folder session] $deck]
    set failed [catch {
        set timing [timing $session $subject $vdd $sources $roles $cycles]
        set static [static $session $subject $vdd $sources $stops]
        if {$clocked} {
            set hold_x [hold $session $subject $vdd $hold_from $hold_to]
        }
        if {"l" in $runs} {
            set long_x [long $session $subject $vdd $long_input $long_to \
                [dict get $timing tp [lindex $data 0]]]
        }
        if {"k" in $runs} {
            set kicked [kick $session $subject $files $vdd $kick_begin $kick_end $kick_window]
            dict set kicked vref [ivdo::char::cells::volts [dict get $subject cell] \
                "bias of pin VREF" [dict get $subject bias VREF] $vdd]
        }
        # A failed UNA search still leaves the figures before it, which
        # the caller gets with the error. A difference still negative at
        # VDD is no failure but the top of the bracket, printed as its own
        # figure with no UNA; a sweep then has no crossing to find.
        set probe [list ivdo::study::una_probe $session $subject $vdd $una_from $una_to]
        set una_failed [catch {ivdo::figures::una $probe $vdd} una_result]
        if {!$una_failed} {
            set probes [dict get $una_result probes]
            if {[dict exists $una_result top]} {
                set una_top [dict get $una_result top]
            } else {
                set una [dict get $una_result una]
                if {[dict exists $options sweep]} {
                    set swept [ivdo::figures::una_sweep $probe $vdd [dict get $options sweep]]
                }
            }
        }
    } message options_of_error]
    ivdo::session::stop $session
    if {$failed} {
        return -options $options_of_error $message
    }
    if {$una_failed} {
        set probes "-"
    }
    if {[dict exists $subject probes dyn]} {
        set stuck [stuck_op $subject $header $files $vdd $folder]
    }

    # per-input values to the run folder; a delay that is its window's
    # bound is marked so
    set lines [list "# study bench of $name: per-input and per-state values (s, V, W, J)"]
    dict for {key value} $timing {
        if {$key eq "bounded"} continue
        if {$key in {tp x_high dyn_low tpre tp_fall tclk prehigh energy}} {
            dict for {which each} $value {
                set mark [expr {[list $key $which] in [dict get $timing bounded] ? " bound" : ""}]
                lappend lines "$key {$which} $each$mark"
            }
        } else {
            lappend lines "$key $value"
        }
    }
    dict for {state value} $static {
        lappend lines "static {$state} $value"
    }
    if {[info exists long_x]} {
        lappend lines "long x_least $long_x"
    }
    if {[info exists kicked]} {
        dict for {key value} $kicked {
            lappend lines "kick $key $value"
        }
    }
    if {[info exists stuck]} {
        dict for {key value} $stuck {
            lappend lines "stuck $key $value"
        }
    }
    lappend lines "una_probes $probes"
    if {[info exists una_top]} {
        lappend lines "una_top $una_top"
        if {[dict exists $options sweep]} {
            lappend lines "una_sweep none: the difference is negative up to VDD"
        }
    }
    report [file join $folder values.txt] $lines

    set measured [dict create timing $timing static $static]
    if {[info exists una]} {
        dict set measured una $una
    }
    if {[info exists una_top]} {
        dict set measured una_top $una_top
    }
    if {$clocked} {
        dict set measured hold_x $hold_x
    }
    if {[info exists long_x]} {
        dict set measured long_x $long_x
    }
    if {[info exists kicked]} {
        dict set measured kick $kicked
    }
    if {[info exists swept]} {
        dict set measured una_sweep $swept
    }
    if {[info exists stuck]} {
        dict set measured stuck $stuck
    }
    set figures [assemble $measured $vdd $clocked]
    if {$una_failed} {
        return -code error -errorcode [list IVDO PARTIAL $figures] $una_result
    }
    return $figures
}

# Figures from the measured values (s, V, W, J, C), in the units of their
# names. Each worst case is picked here.
proc ivdo::study::assemble {measured vdd clocked} {
    set timing [dict get $measured timing]
    set static [dict get $measured static]
    set figures [dict create]

    set tp [lindex [ivdo::figures::pick [dict get $timing tp] greatest] 1]
    set power [expr {[dict get $timing power_j] / [dict get $timing power_s]}]
    if {!$clocked} {
        set fall [lindex [ivdo::figures::pick [dict get $timing tp_fall] greatest] 1]
        dict set figures tp_ps      [expr {1e12 * max($tp, $fall)}]
        dict set figures tp_rise_ps [expr {1e12 * $tp}]
        dict set figures tp_fall_ps [expr {1e12 * $fall}]
        dict set figures power_uw   [expr {1e6 * $power}]
        dict set figures leak_low_nw  [expr {1e9 * [dict get $static low]}]
        dict set figures leak_high_nw [expr {1e9 * [dict get $static high]}]
    } else {
        set tclk [lindex [ivdo::figures::pick [dict get $timing tclk] greatest] 1]
        set tpre [lindex [ivdo::figures::pick [dict get $timing tpre] greatest] 1]
        set evaluated [ivdo::figures::pick [dict filter $static key "evaluated *"] greatest]
        set prehigh_power [ivdo::figures::pick [dict filter $static key "prehigh *"] greatest]
        set prehigh_level [ivdo::figures::pick [dict get $timing prehigh] greatest]
        set high [ivdo::figures::pick [dict get $timing x_high] least]

        dict set figures tp_ps      [expr {1e12 * $tp}]
        dict set figures tclk_ps    [expr {1e12 * $tclk}]
        dict set figures tpre_ps    [expr {1e12 * $tpre}]
        dict set figures cclk_ff    [expr {1e15 * [dict get $timing clock_charge] / $vdd}]
        dict set figures eclk_fj    [expr {1e15 * [dict get $timing energy idle]}]
        dict set figures ecycle_fj  [expr {1e15 * [dict get $timing energy switch]}]
        dict set figures power_uw   [expr {1e6 * $power}]
        dict set figures leak_eval_nw      [expr {1e9 * [dict get $static eval]}]
        dict set figures leak_pre_nw       [expr {1e9 * [dict get $static pre]}]
        dict set figures leak_evaluated_nw [expr {1e9 * [lindex $evaluated 1]}]
        dict set figures leak_prehigh_nw   [expr {1e9 * [lindex $prehigh_power 1]}]
        dict set figures x_prehigh_pct [ivdo::figures::percent [lindex $prehigh_level 1] $vdd]
        dict set figures hold_x_pct    [ivdo::figures::percent [dict get $measured hold_x] $vdd]
        dict set figures x_high_pct    [ivdo::figures::percent [lindex $high 1] $vdd]
        if {[dict exists $timing dyn_low]} {
            # the highest over the inputs: the least drive of MP
            set dyn [ivdo::figures::pick [dict get $timing dyn_low] greatest]
            dict set figures dyn_low_mv [expr {1e3 * [lindex $dyn 1]}]
        }
        if {[dict exists $measured stuck]} {
            set stuck [dict get $measured stuck]
            set figures [dict merge $figures \
                [stuck_figures [dict get $stuck dyn] [dict get $stuck trip] $vdd]]
        }
        if {[dict exists $measured long_x]} {
            dict set figures x_high_long_pct [ivdo::figures::percent [dict get $measured long_x] $vdd]
        }
        if {[dict exists $measured kick]} {
            set kicked [dict get $measured kick]
            dict set figures x_kick_ns [expr {1e9 * [ivdo::figures::number "time above 10 %" [dict get $kicked above]]}]
            dict set figures x_kick_peak_pct [ivdo::figures::percent [dict get $kicked peak] $vdd]
            # KG before the kick over VREF, and its least level after it over
            # that; the second has no meaning while KG is not above 0 V
            set before [ivdo::figures::number "KG before the kick" [dict get $kicked kg_before]]
            set vref [ivdo::figures::number "VREF" [dict get $kicked vref]]
            if {$vref <= 0} {
                error "study: VREF is $vref V, not positive"
            }
            dict set figures kg_restore_pct [expr {100.0 * $before / $vref}]
            if {$before > 0} {
                dict set figures kg_kick_pct [expr {100.0 * [ivdo::figures::number "least KG" [dict get $kicked kg_low]] / $before}]
            }
        }
    }
    # una_top_mv: the difference at VDD where it is still negative there,
    # in place of una_mv, whose binding row then fails as missing
    if {[dict exists $measured una] && [dict exists $measured una_top]} {
        error "study: the UNA search gave both a root and the top of its bracket"
    }
    if {[dict exists $measured una]} {
        dict set figures una_mv [expr {1e3 * [dict get $measured una]}]
    }
    if {[dict exists $measured una_top]} {
        set top [ivdo::figures::number "difference at VDD" [dict get $measured una_top]]
        if {$top >= 0} {
            error "study: the difference at VDD is $top V, not below 0"
        }
        dict set figures una_top_mv [expr {1e3 * $top}]
    }
    if {[dict exists $measured una_sweep]} {
        dict set figures una_sweep_mv [expr {1e3 * [dict get $measured una_sweep]}]
    }
    return $figures
}

# ==========================================================================
#  command line
# ==========================================================================

# signoff's supply, its header's vdd and the corner's own must agree
proc ivdo::study::supply_agrees {header corner vdd} {
    if {![file readable $header]} {
        error "study: header $header not found"
    }
    set handle [open $header r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)} $text - stated]} {
        error "study: header $header sets no vdd"
    }
    set stated [ivdo::figures::number "vdd of $header" $stated]
    if {abs($stated - $vdd) > 1e-9} {
        error "study: the header sets vdd = $stated V, the run $vdd V"
    }
    if {$corner ni [ivdo::corners::names]} {
        error "study: unknown corner '$corner'"
    }
    set own [ivdo::corners::field $corner vdd]
    if {abs($own - $vdd) > 1e-9} {
        error "study: corner $corner has VDD $own V, the run $vdd V"
    }
}

proc ivdo::study::main {argv} {
    variable root
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        error "usage: study.tcl SUBJECT \[-corner C\] \[-netlist FILE\]... \[-dir D\] \[-from extracted|schematic\] \[-vref RULE\] \[-sweep STEP_V\] \[-edge PS\]"
    }
    set name [lindex $argv 0]
    set corner {}
    set files {}
    set folder {}
    set from extracted
    set options [dict create]
    if {[llength $argv] % 2 != 1} {
        error "study: option '[lindex $argv end]' has no value"
    }
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -corner  { set corner $value }
            -netlist { lappend files $value }
            -dir     { set folder $value }
            -from    {
                if {$value ni {extracted schematic}} {
                    error "study: -from takes extracted or schematic, not '$value'"
                }
                set from $value
            }
            -vref    { dict set options vref $value }
            -sweep   { dict set options sweep [ivdo::figures::number "sweep step" $value] }
            -edge    {
                ivdo::stimulus::input_edge $value
                dict set options edge $value
            }
            default  { error "study: unknown option '$option'" }
        }
    }
    set subject [subject $name]

    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        # signoff's run: its header, netlist, supply and folder
        foreach variable {SIGNOFF_HEADER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_CORNER} {
            if {![info exists ::env($variable)]} {
                error "study: SIGNOFF_NETLIST is set but $variable is not"
            }
        }
        # a form that is only a schematic comes from cells/, the kit cells
        # from signoff's netlist
        set files [list $::env(SIGNOFF_NETLIST)]
        if {$from eq "schematic"} {
            lappend files [file join $root cells [dict get $subject cell].spice]
        }
        set header [list ".include \"$::env(SIGNOFF_HEADER)\""]
        set vdd [ivdo::figures::number SIGNOFF_VDD $::env(SIGNOFF_VDD)]
        set folder $::env(SIGNOFF_DIR)
        supply_agrees $::env(SIGNOFF_HEADER) $::env(SIGNOFF_CORNER) $vdd
    } else {
        if {$corner eq ""} {
            error "study: give -corner outside a signoff run"
        }
        set header [ivdo::corners::deck_lines $corner]
        set vdd [ivdo::corners::field $corner vdd]
        if {$files eq ""} {
            foreach cell [dict get $subject needs] {
                if {$from eq "schematic" && $cell eq [dict get $subject cell]} {
                    lappend files [file join $root cells $cell.spice]
                } else {
                    lappend files [file join $root build extracted $cell.spice]
                }
            }
        }
        if {$folder eq ""} {
            set folder [file join $root build bench $name $corner]
        }
    }
    file mkdir $folder

    # the figures measured before a failed UNA search are printed first
    if {[catch {run $name $header $files $vdd $folder $options} figures options_of_error]} {
        set code [dict get $options_of_error -errorcode]
        if {[lrange $code 0 1] eq {IVDO PARTIAL}} {
            print [lindex $code 2]
        }
        return -options $options_of_error $figures
    }
    print $figures
}

proc ivdo::study::print {figures} {
    dict for {figure value} $figures {
        puts "$figure = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ivdo::study::main $argv} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
