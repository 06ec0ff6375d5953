# Behavioural model against the transistors: block runs, noise fit, Icarus sweep and eye, and the
# ambient loop's high-pass corner

set root [pwd]
set here [file dirname [file normalize [info script]]]
foreach source [lsort [glob -directory [file join [file dirname $here] meas] *.tcl]] {
    source $source
}

set bench::name model
interp alias {} fail {} bench::fail

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set fixture [file join $root benches fixture.spice]
set testbench [file join $root benches model_tb.sv]
set model [file join $root model tia_model.sv]
set rf_cell [file join $root spice tia_rf.spice]
set inputs [bench::inputs $fixture [file join $root benches frontend.spice] \
        $testbench $model $rf_cell]
dict with inputs {}

foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# photodiode as the fixture draws it
set fixture_text [read_file $fixture]
if {![regexp -line -nocase {^cpd\s+photo\s+0\s+(\S+)\s*$} $fixture_text -> text]
        || [catch {netlist::number $text} photo_cap]} {
    fail "no photodiode capacitance (cpd photo 0) in $fixture"
}
if {![regexp -line -nocase {^rpd\s+photo\s+in\s+(\S+)\s*$} $fixture_text -> text]
        || [catch {netlist::number $text} photo_res]} {
    fail "no photodiode resistance (rpd photo in) in $fixture"
}

set pi [expr {acos(-1.0)}]
set midband_freq 1e6
set relief_freq 5e6
set noise_start 1e3
set noise_stop 35e6
set sweep_stop 40e6
set fit_start 1e6
set fixed_units 4
set dt 5e-12
set check_dt 2e-12
set seed 12345
set ui_ns 10.0
set phase_step_ns 0.05

proc circuit {code photo_ac} {
    global root header netlist
    return [sweep::circuit $root $header $netlist $code $photo_ac]
}

proc run_deck {deck} {
    global folder
    if {[catch {ngspice::run $deck $folder} log]} {
        fail $log
    }
    return $log
}

# |x/y| of two complex sweeps
proc ratio_sizes {numerators denominators} {
    lmap x $numerators y $denominators {
        lassign [loop::Divide $x $y] re im
        expr {hypot($re, $im)}
    }
}

# Numbers that a deck echoes as "part NAME VALUE".
proc echoed {log name} {
    if {![regexp -line "^part $name (\\S+)\\s*\$" $log -> value]
            || ![string is double -strict $value]} {
        fail "the deck's log has no number for $name"
    }
    return $value
}

# what the transistors ran as, for the printed lines and the table
set netlist_text [bench::text $netlist]
if {[catch {netlist::body $netlist_text tia_core}]} {
    set ran_as "front end extracted whole"
} else {
    set ran_as "front end schematic"
}

# transistors: AC sweep of every code
if {[catch {sweep::codes $root $folder $header $netlist $corner model_codes $midband_freq} rows]} {
    fail $rows
}

set choice [meas::trim_code $rows]
set chosen [dict get $choice code]
set row [lindex $rows $chosen]
set bw_transistors [dict get $row bw]
if {[dict get $choice rule] eq "least_peaking"} {
    puts "chosen code $chosen: no code peaks 1.5 dB or less, so this is the code of least peaking"
} else {
    puts "chosen code $chosen by the trim rule ([dict get $choice rule])"
}
puts [format "transistors (%s) at code %d: zt %.4f kOhm, bw %.3f MHz, peaking %.3f dB" \
    $ran_as $chosen [expr {[dict get $row zt] / 1e3}] [expr {$bw_transistors / 1e6}] [dict get $row peaking]]

# stages in place, dark output and input noise at the chosen code

# The AC sweep runs to 30 GHz, because the buffer's ratio falls to -3 dB only
# near 10 GHz. The noise sweep runs on to 40 MHz, because ngspice ends on the
# last grid point below its stop frequency.
set stages_deck [file join $folder model_stages.sp]
set stages_raw [file join $folder model_stages.raw]
set noise_raw [file join $folder model_noise.raw]
file delete -force $stages_raw $noise_raw
set b xafe.b
set a xafe.a
write_file $stages_deck [string cat \
    "Stages in place, dark output and input noise at Cf code $chosen at $corner\n" \
    ".options num_threads=1 klu=0\n" \
    [circuit $chosen 0] \
    "itest 0 in dc 0 ac 1\n" \
    "\n" \
    ".control\n" \
    "set filetype=ascii\n" \
    "op\n" \
    "let dark = v(out)\n" \
    "let dark_in = v(in)\n" \
    "echo \"part dark_v \$&dark\"\n" \
    "echo \"part dark_in_v \$&dark_in\"\n" \
    "ac dec 40 1e5 30e9\n" \
    "write [file tail $stages_raw] v(in) v(out) v($b) v($a)\n" \
    "alter itest acmag = 0\n" \
    "alter iph acmag = 1\n" \
    "noise v(out) iph dec 100 $noise_start $sweep_stop 1\n" \
    "setplot noise1\n" \
    "write [file tail $noise_raw] inoise_spectrum\n" \
    ".endc\n" \
    ".end\n"]
set log [run_deck $stages_deck]
set dark [echoed $log dark_v]
set dark_in [echoed $log dark_in_v]

# The stages' gains are read at 1 MHz, and stage A's at 5 MHz, above its
# coupling corner. Cin and Ga come from the same run at 5 MHz.
if {[catch {
    set plot [lindex [raw::read $stages_raw] 0]
    set freqs [raw::scale $plot]
    set v_in [raw::vector $plot v(in)]
    set v_out [raw::vector $plot v(out)]
    set v_b [raw::vector $plot v($b)]
    set v_a [raw::vector $plot v($a)]
    lassign [meas::stage_pole $freqs [ratio_sizes $v_b $v_in] $midband_freq] gain_b pole_b
    set buffer_ratio [ratio_sizes $v_out $v_b]
    set buffer_source "its -3 dB point"
    if {[catch {meas::stage_pole $freqs $buffer_ratio $midband_freq} buffer]} {
        if {$ran_as ne "front end schematic" || ![string match "*never falls*" $buffer]} {
            error $buffer
        }

        # The schematic has no wiring on out, so the follower's input feeds
        # through and its ratio stays above -3 dB to the end of the sweep. Its
        # pole is put there, far above anything the closed loop can see.
        set buffer [list [meas::value_at $freqs $buffer_ratio $midband_freq] [lindex $freqs end]]
        set buffer_source "none below the sweep's end, so placed there"
        puts [format "buffer: no -3 dB point below %.3g GHz on the schematic, pole placed at the sweep's end" \
            [expr {[lindex $freqs end] / 1e9}]]
    }
    lassign $buffer gain_buffer pole_buffer
    lassign [meas::stage_pole $freqs [ratio_sizes $v_a $v_b] $relief_freq] gain_a pole_a
    set ratio_ga [lmap x $v_a y $v_in {loop::Divide $x $y}]
    set capacitance [lmap f $freqs value $v_in {
        lassign [loop::Divide {1.0 0.0} $value] re im
        expr {$im / (2 * $pi * $f)}
    }]
    set cin [meas::value_at $freqs $capacitance $relief_freq]
    set ga [meas::value_at $freqs [lmap ratio $ratio_ga {lindex $ratio 0}] $relief_freq]
} message]} {
    fail $message
}

# Rf and one bank unit, each on its own

set parts_deck [file join $folder model_parts.sp]
write_file $parts_deck [string cat \
    "Feedback resistor and one Cf bank unit on their own at $corner\n" \
    ".options num_threads=1\n" \
    ".include $header\n" \
    ".include $rf_cell\n" \
    "xrf rfa rfb 0 tia_rf\n" \
    "vrfa rfa 0 dc 0 ac 0\n" \
    "vrfb rfb 0 dc 0 ac 0\n" \
    "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n" \
    "vunit unit 0 dc 0 ac 0\n" \
    "\n" \
    ".control\n" \
    "alter vrfa acmag = 1\n" \
    "ac lin 1 $midband_freq $midband_freq\n" \
    "let rf = real(1 / i(vrfb))\n" \
    "echo \"part rf_ohm \$&rf\"\n" \
    "alter vrfa acmag = 0\n" \
    "alter vunit acmag = 1\n" \
    "ac lin 1 $relief_freq $relief_freq\n" \
    "let unitcap = imag(-i(vunit)) / (2 * pi * $relief_freq)\n" \
    "echo \"part unit_f \$&unitcap\"\n" \
    ".endc\n" \
    ".end\n"]
set log [run_deck $parts_deck]
set rf [echoed $log rf_ohm]
set unit_cap [echoed $log unit_f]
if {$rf <= 0 || $unit_cap <= 0} {
    fail "Rf ($rf Ohm) and the bank unit ($unit_cap F) must both be positive"
}

# Cp at the code, and C0 with the photodiode's network and the forward
# path's lag at 5 MHz taken out, as the relief bench does:
#   C0 = Cp - Cd/(1 + (w5 Rs Cd)^2) - imag(L(j w5))/(w5 Rf)
set cf [expr {($fixed_units + $chosen) * $unit_cap}]
set cp [expr {$cin + $cf * ($ga - 1.0)}]
set w5 [expr {2 * $pi * $relief_freq}]
set poles [loop::Times [list 1.0 [expr {$relief_freq / $pole_b}]] \
    [list 1.0 [expr {$relief_freq / $pole_buffer}]]]
lassign [loop::Divide [list [expr {$gain_b * $gain_buffer}] 0.0] $poles] lag_re lag_im
set junction [expr {$photo_cap / (1.0 + ($w5 * $photo_res * $photo_cap) ** 2)}]
set c0 [expr {$cp - $junction - $lag_im / ($w5 * $rf)}]
if {$c0 <= 0} {
    fail "C0 comes out at $c0 F, not a capacitance"
}

# noise fit above the flicker corner, which the model leaves out
if {[catch {
    set plot [lindex [raw::read $noise_raw] 0]
    set noise_freqs [raw::scale $plot]
    set density [raw::real $plot inoise_spectrum]
    set fit [meas::noise_fit $noise_freqs $density $fit_start $noise_stop]
    set white [dict get $fit white]
    set rise [dict get $fit rise]
    set whole_error [meas::noise_fit_error $noise_freqs $density $white $rise \
        $noise_start $noise_stop]
    set noise_rms [meas::integrate_density $noise_freqs $density $noise_start $noise_stop]
} message]} {
    fail $message
}
set fitted_rms [expr {sqrt($white ** 2 * ($noise_stop - $noise_start)
    + $rise ** 2 * ($noise_stop ** 3 - $noise_start ** 3) / 3.0)}]

# ambient-light loop at 200 uA, from runs of the front end with dc_en high

# The front end as frontend.spice places it, with dc_en driven high and the
# loop's pins (the source's own pin into in, the integrator's held output and
# the source's gate) on the nets given. The source's pin reaches in through
# vsource, which meters its current.
set frontend_text [read_file [file join $root benches frontend.spice]]
set loop_pins "dc_en test_en in dcc_gate dcc_gate tia_afe"
if {![regexp -line -nocase "^(xafe\\s.*\\s)[string map {" " "\\s+"} $loop_pins]\\s*\$" \
        $frontend_text -> frontend_head]} {
    fail "benches/frontend.spice has no xafe line ending in '$loop_pins'"
}

proc ambient_circuit {code hold gate} {
    global root header netlist frontend_head
    set params {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend params "cf$bit=[expr {($code >> $bit) & 1}]"
    }
    return [string cat \
        ".include $header\n" \
        ".include $netlist\n" \
        ".param [join $params]\n" \
        ".include [file join $root benches fixture.spice]\n" \
        ".include [file join $root benches idle_pins.spice]\n" \
        "vdcen dcen_drive 0 {vdd}\n" \
        "rdcen dcen_drive dcen 1k\n" \
        "${frontend_head}dcen test_en source_out $hold $gate tia_afe\n" \
        "vsource source_out in dc 0\n" \
        "iph photo 0 dc 0 ac 0\n"]
}

set vdd [sweep::supply $header]
set ambient 200e-6
set loop_freq 10e3
set law_from 20e-6
set law_to 250e-6

# The source against its gate, with in held at its dark level and the loop cut
# at the gate, and the hold node's capacitance at the gate level that gives
# 200 uA. With in held, the source's current cannot reach out - in, so the
# integrator adds no loop current to the hold node's admittance.
set source_deck [file join $folder model_source.sp]
set source_raw [file join $folder model_source.raw]
file delete -force $source_raw
write_file $source_deck [string cat \
    "Ambient source against its gate and the hold node at Cf code $chosen at $corner\n" \
    ".options num_threads=1\n" \
    [ambient_circuit $chosen loop loop] \
    "vin in 0 dc $dark_in\n" \
    "vloop loop 0 dc $vdd ac 0\n" \
    "\n" \
    ".control\n" \
    "set filetype=ascii\n" \
    "dc vloop $vdd 0 -0.01\n" \
    "write [file tail $source_raw] i(vsource)\n" \
    "meas dc gate_level find v(loop) when i(vsource)=$ambient\n" \
    "echo \"part gate_v \$&gate_level\"\n" \
    "alter vloop dc = \$&gate_level\n" \
    "alter vloop acmag = 1\n" \
    "ac lin 1 $loop_freq $loop_freq\n" \
    "let hold_cap = -imag(i(vloop)) / (2 * pi * $loop_freq)\n" \
    "echo \"part hold_f \$&hold_cap\"\n" \
    ".endc\n" \
    ".end\n"]
set log [run_deck $source_deck]
set gate_level [echoed $log gate_v]
set c_hold [echoed $log hold_f]
if {$c_hold <= 0} {
    fail "the hold node's capacitance comes out at $c_hold F"
}
if {[catch {
    set plot [lindex [raw::read $source_raw] 0]
    set gates [raw::scale $plot]
    set currents [raw::real $plot i(vsource)]
} message]} {
    fail $message
}
set drives [lmap gate $gates {expr {$vdd - $gate}}]
set top [tcl::mathfunc::max {*}$currents]
if {$top < $law_to} {
    fail [format "the source gives at most %.1f uA with its gate at 0 V, short of the %.0f uA that the law is fitted to" \
        [expr {$top * 1e6}] [expr {$law_to * 1e6}]]
}
if {[catch {meas::source_law $drives $currents $law_from $law_to} law]} {
    fail "source law: $law"
}

# The source's slope at 200 uA, from the sweep's points either side and from
# the fitted law, as the model computes it
set below ""
foreach drive $drives current $currents {
    if {$current < $ambient} {
        set below [list $drive $current]
    } elseif {$below ne ""} {
        set slope_sweep [expr {($current - [lindex $below 1]) / ($drive - [lindex $below 0])}]
        break
    }
}
if {![info exists slope_sweep]} {
    fail "the source's sweep never crosses [expr {$ambient * 1e6}] uA"
}
set gm_law [expr {sqrt(2.0 * [dict get $law beta] * $ambient)}]
set slope_law [expr {$gm_law / (1.0 + $gm_law * [dict get $law rs])}]

# The integrator at 200 uA with the loop cut at the gate: its transconductance
# from a small photocurrent at 10 kHz, and its output current each way with
# out - in near +-0.5 V
set loop_deck [file join $folder model_loop.sp]
set swing 50e-6
write_file $loop_deck [string cat \
    "Ambient loop's integrator at 200 uA, loop cut at the gate, Cf code $chosen at $corner\n" \
    ".options num_threads=1\n" \
    [ambient_circuit $chosen loop loop] \
    "vloop loop 0 dc $gate_level ac 0\n" \
    "\n" \
    ".control\n" \
    "alter iph dc = $ambient\n" \
    "op\n" \
    "let source_now = i(vsource)\n" \
    "echo \"part source_a \$&source_now\"\n" \
    "alter iph acmag = 1\n" \
    "ac lin 1 $loop_freq $loop_freq\n" \
    "let gm = -real(i(vloop) / (v(out) - v(in)))\n" \
    "let lag = -phase(-i(vloop) / (v(out) - v(in)))\n" \
    "echo \"part gm_a_per_v \$&gm\"\n" \
    "echo \"part lag_rad \$&lag\"\n" \
    "alter iph dc = [expr {$ambient + $swing}]\n" \
    "op\n" \
    "let sink = -i(vloop)\n" \
    "let above = v(out) - v(in)\n" \
    "echo \"part sink_a \$&sink\"\n" \
    "echo \"part above_v \$&above\"\n" \
    "alter iph dc = [expr {$ambient - $swing}]\n" \
    "op\n" \
    "let push = i(vloop)\n" \
    "let under = v(out) - v(in)\n" \
    "echo \"part push_a \$&push\"\n" \
    "echo \"part under_v \$&under\"\n" \
    ".endc\n" \
    ".end\n"]
set log [run_deck $loop_deck]
set gm_int [echoed $log gm_a_per_v]
set lag [echoed $log lag_rad]
set source_cut [echoed $log source_a]
set sink [echoed $log sink_a]
set push [echoed $log push_a]
set above [echoed $log above_v]
set under [echoed $log under_v]
if {$gm_int <= 0} {
    fail "the integrator's transconductance is $gm_int A/V, so the loop would run away"
}
if {$sink <= 0 || $push <= 0} {
    fail "the integrator's output currents with out - in at $above and $under V are $sink and $push A; both must drive the gate back"
}
set i_tail [expr {min($sink, $push)}]

# The integrator's mirrors delay its output current, which the model takes as
# one pole with the same phase at 10 kHz.
if {$lag <= 0 || $lag >= $pi / 4} {
    fail [format "the integrator's output lags by %.4g rad at %.0f kHz, outside what one pole above it can give" \
        $lag [expr {$loop_freq / 1e3}]]
}
set pole_int [expr {$loop_freq / tan($lag)}]

# Transistors: the closed loop at 200 uA, AC from the photocurrent, against
# the same sweep in the dark with dc_en low. Their ratio is the high-pass
# alone, without the skirts of the front end's own response.
set highpass_deck [file join $folder model_highpass.sp]
set highpass_raw [file join $folder model_highpass.raw]
set reference_raw [file join $folder model_highpass_off.raw]
file delete -force $highpass_raw $reference_raw
write_file $highpass_deck [string cat \
    "High-pass corner of the ambient loop at 200 uA, Cf code $chosen at $corner\n" \
    ".options num_threads=1\n" \
    [ambient_circuit $chosen dcc_gate dcc_gate] \
    "\n" \
    ".control\n" \
    "set filetype=ascii\n" \
    "alter iph dc = $ambient\n" \
    "alter iph acmag = 1\n" \
    "op\n" \
    "let source_now = i(vsource)\n" \
    "let out_now = v(out)\n" \
    "echo \"part source_a \$&source_now\"\n" \
    "echo \"part out_v \$&out_now\"\n" \
    "ac dec 40 100 2e6\n" \
    "write [file tail $highpass_raw] v(out)\n" \
    "alter iph dc = 0\n" \
    "alter vdcen dc = 0\n" \
    "ac dec 40 100 2e6\n" \
    "write [file tail $reference_raw] v(out)\n" \
    ".endc\n" \
    ".end\n"]
set log [run_deck $highpass_deck]
set source_closed [echoed $log source_a]
set out_closed [echoed $log out_v]
if {[catch {
    set plot [lindex [raw::read $highpass_raw] 0]
    set freqs [raw::scale $plot]
    set mags [raw::magnitude $plot v(out)]
    set reference [lindex [raw::read $reference_raw] 0]
    if {[raw::scale $reference] ne $freqs} {
        error "the two sweeps have different frequencies"
    }
    set ratio [lmap on $mags off [raw::magnitude $reference v(out)] {expr {$on / $off}}]
    set hp_midband [meas::value_at $freqs $mags $midband_freq]
    set hp_transistors [meas::corner_below $freqs $ratio 1.0 $midband_freq]
} message]} {
    fail "closed ambient loop: $message"
}

# parameters

set parameters [list \
    RF $rf Ohm "four res_high_po_2p85 units of tia_rf alone, 1 MHz" \
    GAIN_B $gain_b V/V "|v(b)/v(in)| at 1 MHz, in place" \
    POLE_B $pole_b Hz "its -3 dB point" \
    GAIN_BUF $gain_buffer V/V "|v(out)/v(b)| at 1 MHz, in place" \
    POLE_BUF $pole_buffer Hz $buffer_source \
    GAIN_A $gain_a V/V "|v(a)/v(b)| at 5 MHz, in place" \
    POLE_A $pole_a Hz "its -3 dB point" \
    CF $cf F "(4 + $chosen) units of [format %.4g [expr {$unit_cap * 1e15}]] fF, one unit alone" \
    C0 $c0 F "Cp less the photodiode and the forward path's lag at 5 MHz" \
    RPD $photo_res Ohm "the bench photodiode of benches/fixture.spice" \
    CPD $photo_cap F "the bench photodiode of benches/fixture.spice" \
    NOISE_WHITE $white A/rtHz "noise fit" \
    NOISE_RISE $rise A/Hz^1.5 "noise fit" \
    DARK $dark V "v(out) at the operating point" \
    VDD $vdd V "the corner's supply" \
    GM_INT $gm_int A/V "-i(hold)/(v(out) - v(in)) at 10 kHz, loop cut at 200 uA" \
    POLE_INT $pole_int Hz "one pole with that ratio's phase at 10 kHz" \
    C_HOLD $c_hold F "hold node with the source's gate at 10 kHz, in held" \
    I_TAIL $i_tail A "integrator's smaller output current, out - in at +-0.5 V" \
    VT_SOURCE [dict get $law vt] V "law fitted to the source's DC sweep, 20 to 250 uA" \
    BETA_SOURCE [dict get $law beta] A/V^2 "law fitted to the source's DC sweep, 20 to 250 uA" \
    RS_SOURCE [dict get $law rs] Ohm "law fitted to the source's DC sweep, 20 to 250 uA"]

proc include_text {parameters dt seed} {
    global corner chosen
    set text "// tia_model parameters measured at $corner, Cf code $chosen\n"
    foreach {name value unit source} $parameters {
        append text "localparam real $name = [format %.10g $value];\n"
    }
    append text "localparam real DT = $dt;\n"
    append text "localparam integer SEED = $seed;\n"
    return $text
}

set table "# tia_model parameters at $corner, Cf code $chosen, $ran_as\n"
append table [format "# %-12s %-14s %-10s %s\n" name value unit source]
foreach {name value unit source} $parameters {
    append table [format "%-14s %-14.6g %-10s %s\n" $name $value $unit $source]
}
append table [format "%-14s %-14.6g %-10s %s\n" DT $dt s "time step"]
append table [format "%-14s %-14d %-10s %s\n" SEED $seed "" "noise seed"]
append table [format "# measured alongside: Cin %.6g F and Ga %.6g at 5 MHz, Cp %.6g F\n" $cin $ga $cp]
write_file [file join $folder model_params.txt] $table
write_file [file join $folder model_params.svh] [include_text $parameters $dt $seed]
set check_folder [file join $folder dt_check]
file mkdir $check_folder
write_file [file join $check_folder model_params.svh] [include_text $parameters $check_dt $seed]

puts "model parameters (transistors at $corner, $ran_as, code $chosen):"
puts [format "  RF %.2f Ohm (tia_rf alone), CF %.2f fF (%d units of %.3f fF)" \
    $rf [expr {$cf * 1e15}] [expr {$fixed_units + $chosen}] [expr {$unit_cap * 1e15}]]
puts [format "  stage B %.4f, pole %.2f MHz; buffer %.4f, pole %.1f MHz; stage A %.4f, pole %.2f MHz" \
    $gain_b [expr {$pole_b / 1e6}] $gain_buffer [expr {$pole_buffer / 1e6}] \
    $gain_a [expr {$pole_a / 1e6}]]
puts [format "  at 5 MHz: Cin %.4f pF, Ga %.4f, Cp %.4f pF; C0 %.4f pF; photodiode %.4g Ohm, %.4g pF; dark out %.4f V" \
    [expr {$cin * 1e12}] $ga [expr {$cp * 1e12}] [expr {$c0 * 1e12}] \
    $photo_res [expr {$photo_cap * 1e12}] $dark]
puts [format "  noise fit %.3g to %.3g MHz (%d points): W %.4g pA/rtHz, K %.4g A/Hz^1.5, largest error %.3f dB" \
    [expr {$fit_start / 1e6}] [expr {$noise_stop / 1e6}] [dict get $fit points] \
    [expr {$white * 1e12}] $rise [dict get $fit worst_db]]
puts [format "  the fit's largest error from %.3g kHz on is %.2f dB, from flicker noise, which the model leaves out" \
    [expr {$noise_start / 1e3}] $whole_error]
puts [format "  noise 1 kHz to 35 MHz: %.3f nA from .noise, %.3f nA from the fit" \
    [expr {$noise_rms * 1e9}] [expr {$fitted_rms * 1e9}]]
puts [format "  ambient source: gate %.4f V for %.0f uA with in held at %.4f V; law from %.0f to %.0f uA (%d points):\
              |Vt| %.4f V, beta %.4g mA/V^2, Rs %.4g kOhm, largest error %.2f mV" \
    $gate_level [expr {$ambient * 1e6}] $dark_in [expr {$law_from * 1e6}] [expr {$law_to * 1e6}] \
    [dict get $law points] [dict get $law vt] [expr {[dict get $law beta] * 1e3}] \
    [expr {[dict get $law rs] / 1e3}] [expr {[dict get $law worst] * 1e3}]]
puts [format "  source's slope at %.0f uA: %.2f uS from the sweep, %.2f uS from the law" \
    [expr {$ambient * 1e6}] [expr {$slope_sweep * 1e6}] [expr {$slope_law * 1e6}]]
puts [format "  integrator: Gm %.4g uS and %.4g mrad of lag at 10 kHz, so a pole at %.4g kHz (source %.2f uA with the gate held);\
              output current %.4g uA with out - in at %.3f V and %.4g uA at %.3f V; hold node %.4g pF" \
    [expr {$gm_int * 1e6}] [expr {$lag * 1e3}] [expr {$pole_int / 1e3}] [expr {$source_cut * 1e6}] \
    [expr {$sink * 1e6}] $above [expr {$push * 1e6}] $under [expr {$c_hold * 1e12}]]

# model in Icarus

proc compile {top include_folder} {
    global testbench model
    set binary [file join $include_folder $top.vvp]
    set log [file join $include_folder $top.compile.log]
    file delete -force $binary
    if {[catch {exec iverilog -g2012 -Wall -s $top -I $include_folder -o $binary \
            $testbench $model >& $log}]} {
        fail "iverilog failed on $top; see $log"
    }
    return $binary
}

proc start {binary} {
    set here [pwd]
    cd [file dirname $binary]
    set channel [open "|vvp -n [file tail $binary] 2>@1" r]
    cd $here
    return $channel
}

proc finish {channel binary} {
    set text [read $channel]
    set log [file rootname $binary].log
    write_file $log $text
    if {[catch {close $channel} message]} {
        fail "vvp failed on [file tail $binary] ([lindex [split [string trim $message] \n] end]); see $log"
    }
    return $text
}

# the tones of a sweep's log as {frequency magnitude}
proc sweep_tones {text log} {
    if {![regexp -line {^sweep amplitude \S+ tones (\d+) dt_ps \d+$} $text -> count]
            || ![regexp -line {^sweep done$} $text]} {
        fail "the sweep's log is incomplete; see $log"
    }
    set tones {}
    foreach {line f magnitude phase} [regexp -all -line -inline {^tone (\S+) (\S+) (\S+)$} $text] {
        lappend tones [list $f $magnitude]
    }
    if {[llength $tones] != $count} {
        fail "the sweep printed [llength $tones] tones, not $count; see $log"
    }
    return $tones
}

# The sweep at the check's shorter step and the high-pass run go beside the
# sweep and the eye.
set sweep [compile model_sweep_tb $folder]
set eye_binary [compile model_eye_tb $folder]
set check [compile model_sweep_tb $check_folder]
set highpass [compile model_highpass_tb $folder]
set started [clock milliseconds]
set highpass_channel [start $highpass]
set check_channel [start $check]
set sweep_text [finish [start $sweep] $sweep]
set eye_text [finish [start $eye_binary] $eye_binary]
set check_text [finish $check_channel $check]
set icarus_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set highpass_text [finish $highpass_channel $highpass]
set highpass_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# the model's own bandwidth from its sine sweeps
set tones [sweep_tones $sweep_text [file rootname $sweep].log]
if {[catch {meas::tone_bandwidth $tones $midband_freq} bw_model]} {
    fail "model sweep: $bw_model"
}
if {[catch {meas::tone_bandwidth [sweep_tones $check_text [file rootname $check].log] \
        $midband_freq} bw_check]} {
    fail "model sweep at the shorter step: $bw_check"
}
if {![regexp -line {^natural (\S+) q (\S+)$} $sweep_text -> natural q]} {
    fail "the sweep's log has no natural frequency and Q"
}
set bw_error [expr {100.0 * abs($bw_model - $bw_transistors) / $bw_transistors}]
set step_effect [expr {100.0 * abs($bw_model - $bw_check) / $bw_check}]
if {$step_effect > 0.5} {
    fail [format "the model's bandwidth moves by %.2f%% from DT %g to %g ps; shorten DT" \
        $step_effect [expr {$check_dt * 1e12}] [expr {$dt * 1e12}]]
}

# The model's corner is the -3 dB point of its loop's equations at 200 uA.
# Its step at 200 uA must decay at the slower root of the same equations, and
# must leave the integrator's current inside the measured I_TAIL, whose limit
# the run lifts.
set highpass_log [file rootname $highpass].log
if {![regexp -line {^highpass ambient (\S+) step (\S+) corner (\S+) decay (\S+) slope (\S+)$} $highpass_text \
            -> model_ambient model_step hp_model decay_equations model_slope]
        || ![regexp -line {^settled (\S+) us source (\S+) gate (\S+) out (\S+)$} $highpass_text \
            -> settled_us model_source model_gate model_out]
        || ![regexp -line {^highpass done$} $highpass_text]} {
    fail "the high-pass run's log is incomplete; see $highpass_log"
}
set decay_times {}
set decay_values {}
foreach {line t value} [regexp -all -line -inline {^point (\S+) (\S+)$} $highpass_text] {
    lappend decay_times [expr {$t * 1e-9}]
    lappend decay_values $value
}
if {[catch {meas::decay_constant $decay_times $decay_values 0.5 0.12} decay]} {
    fail "model's high-pass: $decay"
}
set decay_model [expr {1.0 / (2 * $pi * [dict get $decay tau])}]
set decay_own [expr {100.0 * abs($decay_model - $decay_equations) / $decay_equations}]
if {$decay_own > 2.0} {
    fail [format "the model's step decays at %.3f kHz, %.2f%% from its equations' %.3f kHz; see %s" \
        [expr {$decay_model / 1e3}] $decay_own [expr {$decay_equations / 1e3}] $highpass_log]
}
set integrator_peak [expr {$gm_int * abs([dict get $decay peak])}]
if {$integrator_peak > $i_tail} {
    fail [format "the model's step drives %.3g uA from the integrator, more than I_TAIL (%.3g uA)" \
        [expr {$integrator_peak * 1e6}] [expr {$i_tail * 1e6}]]
}
set hp_error [expr {100.0 * abs($hp_model - $hp_transistors) / $hp_transistors}]

# eye
if {![regexp -line {^eye ui (\S+) peak (\S+) bits (\d+) lead (\d+) tail (\d+) sample (\S+) seed (\d+) dt_ps (\d+)$} \
            $eye_text -> ui peak bit_count lead tail sample eye_seed eye_dt_ps]
        || ![regexp -line {^pattern ([01]+)$} $eye_text -> pattern]
        || ![regexp -line {^eye done$} $eye_text]} {
    fail "the eye's log is incomplete; see [file rootname $eye_binary].log"
}
set bits [split $pattern ""]
if {[llength $bits] != 127 || [llength [lsearch -all $bits 1]] != 64} {
    fail "the pattern is not PRBS7 (127 bits, 64 ones): $pattern"
}
if {abs($ui * 1e9 - $ui_ns) > 1e-9} {
    fail "the eye ran at a unit interval of $ui s, not $ui_ns ns"
}
set times {}
set eye_values {}
set clean_values {}
set step_values {}
set number 0
foreach line [split [string trim [read_file [file join $folder model_eye_trace.txt]]] \n] {
    incr number
    if {[llength $line] != 4 || [catch {
        foreach value $line {
            meas::CheckNumbers "model_eye_trace.txt" $value
        }
    }]} {
        fail "model_eye_trace.txt line $number is garbled: '$line'"
    }
    lassign $line t eye_value clean_value step_value
    lappend times $t
    lappend eye_values $eye_value
    lappend clean_values $clean_value
    lappend step_values $step_value
}
set phases {}
for {set k 0} {$k * $phase_step_ns < $ui_ns} {incr k} {
    lappend phases [expr {$k * $phase_step_ns}]
}
if {[catch {
    set levels [meas::step_levels $times $step_values 0.0]
    set latency [dict get $levels latency]
    set eye [meas::eye_opening $times $eye_values $bits 0.0 $ui_ns $latency \
        [dict get $levels base] [dict get $levels step] $phases]
    set clean [meas::eye_opening $times $clean_values $bits 0.0 $ui_ns $latency \
        [dict get $levels base] [dict get $levels step] $phases]
    set traces [meas::eye_traces $times $eye_values [llength $bits] 0.0 $ui_ns $latency \
        [dict get $eye phase]]
} message]} {
    fail "eye: $message"
}
set eye_pct [expr {100.0 * [dict get $eye opening]}]

set text ""
foreach trace $traces {
    foreach point $trace {
        append text [format "%.4f %.6f\n" {*}$point]
    }
    append text "\n"
}
write_file [file join $folder eye.txt] $text

puts [format "model in Icarus, DT %d ps, SEED %d: %.1f s for both sweeps and the eye" \
    $eye_dt_ps $eye_seed $icarus_seconds]
puts [format "model's natural frequency %.3f MHz and Q %.4f (localparams WN and Q, without the photodiode's 100 Ohm)" \
    [expr {$natural / 1e6}] $q]
puts [format "model's sine sweep: %d tones from 1 to %.1f MHz (10 a decade to 10 MHz, 40 a decade above), each settled for 50 ns and demodulated over whole periods of at least 50 ns" \
    [llength $tones] [expr {[lindex [lsort -real -index 0 $tones] end 0] / 1e6}]]
puts [format "model's bandwidth %.3f MHz at DT %g ps and %.3f MHz at DT %g ps, %.3f%% apart" \
    [expr {$bw_model / 1e6}] [expr {$dt * 1e12}] [expr {$bw_check / 1e6}] \
    [expr {$check_dt * 1e12}] $step_effect]
puts [format "bandwidth: model %.3f MHz, transistors (%s) %.3f MHz at code %d" \
    [expr {$bw_model / 1e6}] $ran_as [expr {$bw_transistors / 1e6}] $chosen]
puts [format "model's settled 2 uA step %.4f mV, latency %.3f ns (noiseless step in the same run)" \
    [expr {[dict get $levels step] * 1e3}] $latency]
puts [format "model's eye: PRBS7 at 100 Mb/s, 0 and 2 uA, %d lead-in bits; best phase %.2f ns after the latency;\
              %.2f%% with the noise, %.2f%% without it" \
    $lead [dict get $eye phase] $eye_pct [expr {100.0 * [dict get $clean opening]}]]
puts [format "model's ambient loop at %.0f uA, dc_en high, slew limit lifted: settled in %.2f us (source %.3f uA, gate %.4f V);\
              %.2f uA step decays at %.3f kHz (%d points from 50%% to 12%%, largest error %.3f%%) against %.3f kHz\
              from its equations; %.1f s of Icarus" \
    [expr {$model_ambient * 1e6}] $settled_us [expr {$model_source * 1e6}] $model_gate \
    [expr {$model_step * 1e6}] [expr {$decay_model / 1e3}] [dict get $decay points] \
    [expr {100.0 * [dict get $decay worst]}] [expr {$decay_equations / 1e3}] $highpass_seconds]
puts [format "high-pass corner at %.0f uA: model %.3f kHz (Gm Gs Rf/(2 pi C) alone %.3f kHz); transistors %.3f kHz\
              (source %.3f uA, out %.2f mV from dark, %.4f kOhm at 1 MHz)" \
    [expr {$model_ambient * 1e6}] [expr {$hp_model / 1e3}] \
    [expr {$gm_int * $model_slope * $rf / (2 * $pi * $c_hold) / 1e3}] [expr {$hp_transistors / 1e3}] \
    [expr {$source_closed * 1e6}] [expr {($out_closed - $dark) * 1e3}] [expr {$hp_midband / 1e3}]]
puts "cf_code = $chosen"
puts [format "bw_model_mhz = %.4f" [expr {$bw_model / 1e6}]]
puts [format "bw_transistors_mhz = %.4f" [expr {$bw_transistors / 1e6}]]
puts [format "bw_error_pct = %.3f" $bw_error]
puts [format "eye_pct = %.3f" $eye_pct]
puts [format "hp_model_khz = %.4f" [expr {$hp_model / 1e3}]]
puts [format "hp_transistors_khz = %.4f" [expr {$hp_transistors / 1e3}]]
puts [format "hp_error_pct = %.3f" $hp_error]

bench::cpu
