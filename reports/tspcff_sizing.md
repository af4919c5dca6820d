# we_tspcff_1 sizing

## Current design (2026-12-16, second redraw): r and m hold each other; released

The first static TSPC (below, "Previous design") left the input node r without a driver in one
state: D=0, CLK=1 with a stored 1. Its pull-down was XN1 (D) over XN3 (m) to VGND, so D=0 cut
it, and CLK cut the pull-up. r then rose (to 0.51 V at tt, schematic DC) and the master's
evaluate stack XN4/XN2 drew current against the keeper XP5: 25 nA at tt 25 C and 3.0 uA at
tt 100 C (schematic), 0.29 uA on the extraction. The cause was not a leaky device to be
sized away: with XP2's source moved to 0 V r still sat at 0.50 V, and with XP2 removed it
went to 0 V; the current into r comes through XP2's gate and drain (CLK at the rail) and no
legal width of XN1 outweighs it at every corner (XN1 4.2 um: still 0.23 V).

The fix is a topology change at the same count, in the wiring only:

- XN3 (gate m) now goes from r to the master's footer node nm (XN2, CLK), not to VGND through
  XN1; XN1 (D) goes from r straight to VGND.
- While CLK=1, r and m are a cross-coupled pair on the one footer. A captured 1 (m=1) keeps r
  low through XN3 and XN2, a static path, so D falling after the edge no longer moves r.
- A captured 0 (m=0) is held by XN9 (gate qb) into the slave's node ns, as before. r is then
  undriven (XN3 off, XP2 off, and XN1 off with D=0), but nothing reads it: XN4 (gate r)
  joins m=0 to nm=0, and XP5 is gated by qb. The schematic's DC solution has r at 0.39 V (tt), 0.54 V
  (tt 100 C) or 0.08 V (ss 100 C, 1.8 V) there, with 4.0, 21 and 9.2 pA from VPWR.
- At the rising edge with D=0, r=1 and m=1 both discharge into nm. m must win: XN3 is long
  (L 1.0 um; first drawn at 2.0) and XN4 and XN2 are wide (0.64 um). XP1 and XP2 are 0.64 um so r's pull-up lasts
  longer on a slow edge, and the keeper XP5 (gate qb) is weak (L 1.0 um) so that it gives way
  to the evaluation while XP4 (L 0.15 um) precharges m quickly.

Counts are unchanged: 17 devices, 8 pfet_01v8_hvt and 9 nfet_01v8, 5 gates on CLK (XP2,
XP4, XP9, XN2, XN8). `make cell`: devices 17 / p 8 / n 9 / clocked 5; both DRCs 0, LVS match.
The long XN3 and XN1 widen the cell from 14 to 18 sites (8.28 um; dfxtp_1 is 16 sites, 7.36 um, so the area goal of 14 sites is missed by 4). N diffusion stays
at 0.64 um or less so that Magic's nsdm stays inside the template's 1.015 um band (0.72 um
gave 455 nsdm.1 errors in the KLayout deck).

Sizes (um): XP1 XP2 0.64; XP4 0.42; XP5 0.42/L1.0; XP6 0.64; XP7 XP9 0.42; XP8 1.0;
XN1 0.42/L1.0; XN3 0.42/L1.0; XN4 XN2 0.64; XN9 0.42/L0.5; XN5 XN8 XN7 0.64; XN6 0.42; every other L 0.15.

### The sweep around the drawn sizes (reports/tspcff_sweep.md, `make tspc-sweep`)

Thirteen points (schematic), each judged on the full robustness grid (18 decks at tt, 18 at ss
100 C 1.6 V), capture, power and clock-to-Q on the 8-flip-flop bench (50 MHz, 12.5%) at tt and
ss, and a 1 us static hold of m, qb, Q and r. The drawn sizes pass all of it: 1.320 uW and
169 ps at tt, PDP 0.223 fJ. On the same bench the 24-device we_tgff_1 (schematic) draws
1.237 uW at 186 ps (0.230 fJ): its CLK drives one local inverter, the tspc's CLK five devices
directly (3.4 fF on the schematic, characterised at tt), so the tspc pays more for the clock
buffer. On the extracted cells the order is the other way round (reports/ff_compare.md,
reports/sr_power.md): we_tgff_1's layout adds about 1.45 uW of clock wiring inside the cell.

- XN3 L 0.5, XP5 L 0.35, XN4/XN2 at 0.42 and XP1/XP2 at 0.42 fail ss decks (0.63 or 5 ns clock),
  the smaller output inverter fails the 346 fF decks, XN1 L 0.5 one tt deck (1.5 ns, 162 fF).
- Kept with a lower PDP: XN9 L 0.15 (1.212 uW, 166 ps, 0.201 fJ) and XN5/XN8 at 0.42 (1.230 uW).
  Characterised at tt (`tclsh tcl/char/char.tcl we_tspcff_1 tt_025C_1v80 OUT -netlist VARIANT`),
  XN9 L 0.15 costs setup time: 0.616 / 0.786 / 1.006 ns (rising D, middle row of the 3x3 table)
  against 0.456 / 0.618 / 0.777 ns for the drawn sizes; clock-to-Q and hold are about the same.
  Both changes together pass the robustness grid but fail characterisation: from D,CLK,Q =
  1,0,0 at a 0.28 ns clock slew and 0.5 fF, Q does not rise. The drawn sizes stay.

### Power and timing on the flip-flop bench (reports/ff_compare.md, `make ffbench`)

The power goal is set on this bench: each cell's own supply plus what its CLK and D pins cost
their drivers, 50 MHz, 1.8 V. At tt and 12.5% activity we_tspcff_1 draws 2.34 uW extracted
against 2.93 uW for we_tgff_1 (1.12 against 1.23 uW on the schematics), so the goal is met;
the kit's dfxtp_1, from its netlist without wiring, draws 1.28 uW. At ss: 2.35 against 2.90 uW.
The price is timing: clock-to-Q 201 / 332 ps (rise / fall) against 341 / 362 ps for we_tgff_1,
but setup 505 ps against 93 ps and hold 54 ps against -10 ps (tt, extracted). Leakage per state
at tt: 4.2 to 11.3 pW against 10.7 to 22.2 pW for we_tgff_1.

### Static current in the state that was floating (D=0, CLK=1, Q=1)

| | before | now |
|---|---|---|
| schematic DC, tt 25 C | 25 nA (r 0.51 V) | 5.5 pA (r 0 V) |
| schematic DC, tt 100 C | 3.0 uA | 38 pA |
| schematic DC, ss 100 C (1.8 V) | 0.93 uA | 17 pA |
| extraction, `make leak` tt | 0.29 uA (characterisation stopped) | 5.4 pA, 9.8 pW |

`make leak C=we_tspcff_1`: every one of the 8 states leaks less than the pfet_01v8 variant at
tt and ss (hvt/01v8 from 0.006 to 0.033), KCL residuals below 0.002 fA.

### The choice of sizes (schematic, tspc_robust.tcl: 18 decks at tt and 18 at ss)

Each deck is a clock slew (the dfxtp_1 index: 0.01, 0.28, 1.5 ns at tt; 0.01, 0.63, 5.0 ns at ss)
and a Q load (0.5, 9, 162 fF at tt; 0.5, 13.2, 346 fF at ss), with D changing in each clock
phase. The table starts from the same wiring and the previous sizes.

| trial | change | decks passed |
|---|---|---|
| b | XN1 also onto nm (r -> XN3 -> nm -> XN1 -> VGND), XN3 L 1.0-4.0 | 0-9 of 36: XP4's current through XN4 holds nm up, r never falls, 1 is not captured |
| c1 | XN3 L 1.0 | 18 |
| c2 | XN3 L 2.0, XN4/XN2 0.64 | 30 (ss 5 ns clock: 0 not captured) |
| c3 | XN3 L 2.0, XN4/XN2 0.84 | 36 (not drawable: one 0.84 finger breaks the nsdm band) |
| d1 | XN3 L 1.0, XN4/XN2 0.84 | 30 |
| e1, e2 | XN3 L 1.0, XN4/XN2 0.84 or 0.64, XP4 L 0.35, XP1/XP2 0.64 | 30 each |
| f1 | XN3 L 2.0, XN4/XN2 0.72, XP4 L 0.35, XP1/XP2 0.64 | 36 |
| f2 | the same with XN3 L 1.5 | 30 |
| h1 | XN3 L 2.0, XN4/XN2 0.72, XP1/XP2 0.64 | 36 |
| g1 (drawn first) | XN3 L 2.0, XN4/XN2 0.64, XP4 L 0.35, XP1/XP2 0.64 | 35, and 1 deck (tt, 1.5 ns, 9 fF) where ngspice stopped on "timestep too small" |
| g1 with XP4 L 0.15 / L 0.25 / 0.64 wide | | 30 / 29 + 1 stopped / 30 |
| **m1 (chosen)** | g1 with XP5 L 1.0 and XP4 L 0.15 | 36 |
| m2 | g1 with XP5 L 1.0 | 36 |
| m3 | m1 with XN3 L 1.5 | 36 (and 40 of 40 at ff, sf, fs) |
| m1 with XN3 L 1.0 / L 0.5 | | 36 / 30 |

The failures are all the same race, and XP5 decides it. Take the ss 5 ns clock with a stored 1 and D=0 (extracted
waveform of e2). With CLK at 0.87 V, XP2 and XP4 are almost off and XN2 is half on. r has
already fallen to 0.62 V, but m is still at 1.46 V: XP5 holds it, and the long XN3's gate adds
to its capacitance. r wins the race and the 0 is lost. A longer XN3 and wider XN4/XN2 turn the
race round. A weaker XP5 does it better: XP5 holds m=1 while CLK=1, but with r held low
statically by XN3 it only has to outweigh leakage. At L 1.0 it gives way at the edge, so XP4 can
be fast again (see the next section). The layout then took XN3 to L 1.0 um (trial "m1 with
XN3 L 1.0", 36 of 36) and gave the freed length to XN1 (next-but-one section).

### Hold: the 32-bit register at 100% activity, and XN1 at L 1.0

With XN1 at L 0.15, the extracted 1x32 and 4x8 tspc registers shifted their pattern without error
at tt and ss at 0% and 12.5% activity, and at ss at 100%. At tt and 100% they failed: 16 of 48
and 65 of 192 bits came out wrong, every one of them a 0 turned into a 1. That is the hold race
between neighbours. The pattern 1,0,1 makes a flip-flop capture a 0 over a stored 1, while the
flip-flop before it raises D just after the same edge. D rising pulls r down through XN1, and
that stops m's evaluation before the slave has taken the 0. OpenSTA (Liberty, SPEF) gave a hold
slack of +0.038 ns on ff15 -> ff16 at tt.

The hold was measured on one flip-flop: D rising after the 50% point of the clock edge, from the
stored state D=0, Q=1, capturing 0 wrongly or not (bench in the session log, not a project
script), tt, 5 fF.

| XN1 | XN3 | netlist | hold, 0.1 / 0.5 / 1.0 ns clock ramp | clk->Q rise, same ramps |
|---|---|---|---|---|
| L 0.15 | L 2.0 | schematic | 0.044 / 0.094 / 0.124 ns | 0.136 / 0.184 / 0.216 ns |
| L 0.5 | L 2.0 | schematic | 0.028 / 0.077 / 0.106 | same |
| L 1.0 | L 2.0 | schematic | 0.006 / 0.052 / 0.080 | same |
| L 0.15 | L 1.0 | schematic | 0.048 / 0.097 / 0.127 | 0.138 / 0.185 / 0.216 |
| L 0.15 | L 2.0 | extracted | 0.058 / 0.130 / 0.181 | 0.209 / 0.269 / 0.316 |
| **L 1.0** | **L 1.0** | **extracted (drawn)** | **0.011 / 0.082 / 0.130** | 0.212 / 0.271 / 0.317 |

A long XN1 slows D's pull on r, so the captured 0 commits first. With XN1 and XN3 both at L 1.0,
the layout keeps its width, and the 1x32 register at tt and 100% activity passes: 0 errors in 48
bits. Its full matrix is in reports/sr_power.md.

### Robustness of the drawn cell (extraction with parasitics)

`tclsh bench/ff/tspc_robust.tcl -netlist build/we_tspcff_1/we_tspcff_1.pex.spice`: 34 of 36 decks
at tt and ss. The two that fail are both at ss with the 0.63 ns clock and the largest load
(346 fF), one for each D timing. In both, Q is still 0.162 V short of the rail (0.161 V with XN1 and XN3 at their first lengths) at the sample
half a period after each 0->1 capture, and the limit is 0.160 V (10%). Every bit is
captured. The drawn g1 sizes passed those decks with a worst of 0.160 V. The likely cause is
XP5's longer gate on qb, which slows qb and so Q's pull-up by a little. The delay at that load
is in the Liberty (max_capacitance 0.346 pF at ss). With `-corners "ff sf fs"` (the tt index;
sf and fs at 25 C, ff at -40 C and 1.95 V): 54 of 54.
`tclsh tcl/verify/verify.tcl we_tspcff_1` (the functional proof): tt 96/96, ss 96/96.
Characterisation now runs at both corners (tt 33 s, ss 43 s for the cell).

### The clock-low phase at ss, and why XP4 is fast

The first drawing of this wiring (g1 above, XP4 0.42/L0.35, XP5 L0.35) characterised, but
`make check-arcs` failed at ss: CLK->Q rise was 0.707 ns against the table's 0.5986 ns (+18.1%).
The check's deck captures a 0, raises D 0.1 ns after the falling clock ramp, and clocks again
after 1.08 ns of clock low. Moving that edge later gave 0.603 ns (+1 ns low), 0.600 ns (+2 ns)
and 0.600 ns (+10 ns), all on the extraction at ss. In the waveform, XP4 had brought the
discharged m back only to 1.35 V at the edge (VDD 1.6 V); m carries XN3's gate (0.42 x 2.0 um).
On the schematic the same deck gave 0.466 against 0.458 ns, so the extracted wiring makes the
difference. The characterised min_pulse_width low (0.157 ns at a 0.01 ns clock slew) does not show
this, because it only looks for a functional failure.

With XP4 at L 0.15 and XP5 at L 1.0 (drawn, extracted): 0.648 ns after 1.08 ns of low and
0.629 ns with 4 ns more. `make check-arcs` gives, for we_tspcff_1 CLK->Q:

| corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| tt | 0.3267 table, 0.3279 sim (+0.4%) | 0.4265, 0.4303 (+0.9%) | -0.3% | -0.2% |
| ss | 0.6282 table, 0.6481 sim (+3.2%) | 0.7571, 0.7781 (+2.8%) | -0.2% | -0.4% |

## Previous design: static TSPC with r to VGND (superseded 2026-12-16)

### Its description

The previous design (candidate P below) took Q from the slave's storage node, which an nMOS pass
device (XN8, m-Q on CLK) tied to the master: a loaded Q dumped its charge into m, and on a slow
clock edge XN8 conducted before XN9 had written qb. It lost a written 1 at 5 fF and stuck on
clock edges slower than about 120 ps. Sizing could not fix that, because the fault is the topology.

The redesign (schematics/we_tspcff_1.spice, cells/we_tspcff_1.mag, 14 sites, 6.44 um) keeps the
counts: 17 devices, 8 pfet_01v8_hvt, 9 nfet_01v8, 5 gates on CLK (XP2, XP4, XP9, XN2, XN8;
`make cell`: devices 17 / p 8 / n 9 / clocked 5).

- input stage r = ~D while CLK=0: p stack XP1 (D), XP2 (CLK); n stack XN1 (D) over XN3 (m).
  XN3 means that once m has fallen after the edge, D rising can no longer pull r low.
- master m: XP4 (CLK) precharges m while CLK=0. At the rising edge XN4 (r) over XN2 (CLK)
  evaluates it, so after the edge m = D. While CLK=1, m is held by XP5 (gate qb, 0.42/0.35, weak)
  and by XN9 (gate qb, 0.42/0.50, weak) into ns, the slave's discharge node. So the slave
  discharges the master.
- slave qb: while CLK=1, qb = ~m (XP6; XN5 over ns, with ns taken to VGND by XN8 on CLK). While
  CLK=0, Q holds qb:
  - the pull-up XP7 (Q) sits over XP9 (CLK). It is off while CLK=1, so writing qb=0 has no fight.
  - the pull-down XN5 (m, which is precharged to 1) sits over XN6 (Q). When qb is written 1, m=0
    cuts this keeper, so that write has no fight either.
- output: Q = ~qb through XP8 1.0 / XN7 0.64. Nothing else touches Q except the keeper gates
  XP7 and XN6.

Sizes (um): XP1 XP2 XP4 XP7 XP9 0.42; XP5 0.42/L0.35; XP6 0.64; XP8 1.0; XN1 XN2 XN3 XN4 XN6
0.42; XN9 0.42/L0.5; XN5 XN8 XN7 0.64; every other L is 0.15.

### Robustness over the kit's dfxtp_1 index (measured)

Bench: `bench/ff/tspc_robust.tcl`. Each deck runs 16 bits. D changes 1.5 ns after the rising clock
ramp (inside CLK high, so every falling clock edge sees D != Q) and again inside CLK low. Q is read
before every falling and every rising clock ramp and must be within 10% of the rail. The grid is
the kit's clock transitions (20-80%) at 0.01, 0.28 and 1.5 ns (tt) and 0.01, 0.63 and 5.0 ns
(ss 100 C 1.6 V), crossed with the loads 0.5 fF, 9.0 fF and 162 fF (tt) and 0.5 fF, 13.2 fF and
346 fF (ss). That gives 18 decks per corner.

- Extracted netlist with parasitics (build/we_tspcff_1/we_tspcff_1.pex.spice): 36 of 36 pass at
  tt and ss. The worst Q error was 0.160 V, at ss with 346 fF and the 0.63 ns clock.
- Schematic: 35 of 36 pass. One deck did not run to the end: at tt with the 1.5 ns clock, 0.5 fF
  and D in the low phase, ngspice stopped on "timestep too small" at a clock ramp, again when
  repeated, and gave no Q values. Earlier sizes had the same deck pass.
- `tclsh tcl/verify/verify.tcl we_tspcff_1` (the functional proof on the extraction): PASS, 96/96
  at tt and 96/96 at ss.

### What kept it held: a slowly floating r, and characterisation

The state is D=0, CLK=1, with a stored 1 (m=1, Q=1). r then has no driver: its pull-up is off
(CLK), and its pull-down XN1 is off (D=0). Over about 100 us r leaks up, and the DC operating point
puts it at 0.51 V (schematic, tt) or 0.61 V (extraction, tt). XN4 then conducts a little against
the keeper XP5.

| | tt | ss 100 C |
|---|---|---|
| current, schematic DC | 25 nA | 149 nA |
| current, extraction DC (char's leakage deck) | 0.29 uA | not measured |
| r, schematic DC | 0.51 V | 0.59 V |
| m, schematic DC | 1.7997 V | 1.5977 V |

The stored state survives at DC (the m values above). The static current does not belong in a
low-leakage cell, though. ffbench measures leakage after 50 us, before r has drifted, and reads
2.9-11.4 pW there.

The currents are femtoamperes: XN1 6.3 fA against XP2 1.7 fA and the gate and junction leakage on
r. None of these sizes held r down at tt:

| change | r at tt |
|---|---|
| XN1 0.84 | 0.44 V |
| XP2 L 0.3 | 0.46 V |
| both | 0.40 V |

With XN1 0.84, ss fell to 0.07 V.

Holding r through the CLK footer (XN3 from r to XN2's node, XN1 straight to VGND) races the
master's evaluation:

| r-hold device | outcome |
|---|---|
| L 0.5 or 1.0 | fails at the 1.5 ns clock |
| L 2.0, with XN4/XN2 at 0.64 | passes tt and ss at 1.5 ns, fails at 5 ns (ss) |

No count-neutral r keeper was found.

Characterisation (`make build/char/CORNER/we_tspcff_1.lib`, with the sizes above):
- ss_100C_1v60: succeeds. All 8 leakage states are 18.6 to 24.7 pW (cell_leakage_power
  0.021506 nW), and !D&CLK&Q reads 23.3 pW: at 100 C the extracted r stays low. Q is
  characterised up to max_capacitance 0.34638 pF and clock slews up to 5 ns; cell_rise at
  0.01 ns and 0.5 fF is 0.2127 ns.
- tt_025C_1v80: fails in the leakage step, at the state above: "KCL residual -7.180e-11 A over
  the terminals exceeds 2.9e-11 A (largest terminal current 2.917e-07 A): the operating point is
  not converged". The timing tables were not reached.

The earlier ss failure was at XP5 L 0.15: clock-to-Q at a 0.01 ns clock slew and 0.5 fF, from
D,CLK,Q = 0,0,1, left Q at 0.345 V at the end of the window. m's evaluation against XP5 is slow,
and qb and then Q follow it. XP5 at L 0.35 removed that failure. It also fixed a schematic capture
failure at ss with the 0.63 ns clock (6 of 18 ss decks failed with XP5 at L 0.15).

### Sizing trials (measured with tspc_robust.tcl; fast = 0.01 ns clock, slow = 1.5 ns tt / 5 ns ss)

| change from the chosen sizes | result |
|---|---|
| XN9 L 0.15 (m keeper at minimum length) | fails at tt, fast clock: the keeper discharges m before qb falls; capture fails in the 8-flip-flop bench (1.079 uW, tcq 297 ps) |
| XN9 L 0.3 | passes tt and ss at the fast clock and 0.5 fF |
| XN9 L 0.5 (chosen) | passes every deck (table above) |
| XN3 as an r-hold to the footer (first version) | r discharges before m evaluates: no 0 is ever captured at tt |
| XP5 L 0.15 | 6 of 18 ss decks fail (0.63 ns clock: 0 not captured) |
| XP5 L 0.35 (chosen) | 36/36 on the extraction |
| XP5 L 0.35 with XN4, XN2 0.64 | passes everything except the aborted tt deck above |
| XP5 L 0.5 | no model bin for pfet_01v8_hvt W 0.42 L 0.5 (ngspice stops on the BSIM4 parameter check) |

8-flip-flop capture bench (tspc_bench.tcl, 12.5%, tt) with XP5 at L 0.15: capture ok, 1.163 uW
per flip-flop, mean tcq 224 ps. The sweep `tclsh bench/ff/tspc_robust_sweep.tcl` (robust corners
plus this bench, one row per point) was stopped after two points for lack of time. Its other
points (XN5/XN8 0.42, XP6 0.42, output 0.64/0.42, XP4 0.64, XP5 0.64) have not been measured.

### Power (ffbench, tt, 12.5% activity, reports/ff_compare.md)

| | extracted | schematic |
|---|---|---|
| we_tspcff_1 | 1.68 uW | 0.92 uW |
| we_tgff_1 | 2.93 uW | 1.23 uW |
| dfxtp_1 (kit netlist, no parasitics) | 1.28 uW | |

The goal, below we_tgff_1 on the same bench, is met on both. The clock power at 0% activity is
1.46 uW extracted: m is precharged and evaluated on every clock while D=0, which costs more than
the dfxtp_1's 1.09 uW.

Timing on the extracted netlist:
- clk-Q: 174 ps rise, 349 ps fall. A falling Q waits for m's evaluation, then qb, then Q.
- setup 295 ps, hold 60 ps.

## Previous design: candidate P and the earlier sweep (superseded)

Everything below was written and measured in an earlier session with `tclsh bench/ff/tspc_sweep.tcl`.
Its Q was the slave storage node, and it is kept as the record of the candidates tried.

## Candidates

- **P**: input stage R = AOI21(CLK&m, D); master m: p-stack R,(CLK|mb), n R; mb = ~m; slave q/qb cross-coupled; access m-q and mb-qb on CLK (chosen)
- **R**: ff17.md reconstruction: R = NOR(D,CLK); m as in P; access m-q on CLK; q -> CLK -> mb -> VGND write stack (q=1 written by an nMOS against the slave nMOS)
- **C2**: R = NOR(D,CLK); access m-q on CLK; qb -> CLK -> m -> VGND stack: q=0 is written through m and R's nMOS, which R's fall turns off (a race)
- **J**: R = NOR(D,CLK); access mb-qb on CLK; q -> CLK -> mb -> VGND stack: both writes pull down only, but m=0 floats while CLK=1 (not static)

How P follows the source (Lin et al. 2020, no schematic in the text): the master is the AOI-style pair r/m, m = NOT r through the p stack XP3 then XP4 (CLK) || XP5 (mb), so m is static while CLK=1 whichever value it holds; XN3 (gate m) under XN2 (CLK) is the one nMOS stack that keeps r low while the master holds 1 and D falls. There is no clocked nMOS in the master's pull-down: while CLK=1 with m=0 and r low (D rose after the edge), m is held through XN8 by the slave's XN7 (gate qb), the slave discharging the master as the paper says. The slave is written from both sides by nMOS access devices (XN8 m-Q, XN9 mb-qb), so each write pulls a side low, as in an SRAM: no nMOS has to pass a 1 against a slave nMOS, the ratio fight that forced R's 4 um access device and 3 um pull-ups.

What the sweep shows: P works at minimum widths except that the master's p stack (wpm) needs about 0.55 um (0.42 fails capture), and a stronger slave nMOS (wns 0.55) fails to be written; among the kept points the PDP moves by a few percent except for a wider slave pull-up (wps), which slows the write. Widths are limited to what the 14-site layout holds (n <= 0.42 um, p <= 0.66 um); points beyond are listed but not kept.

## Sweep (12.5% activity, 25 C; widths in um, changes from the candidate's defaults)

| # | cand | changes | tt capture | ss capture | hold tt/ss worst mV | P tt uW | tcq tt ps | PDP tt fJ | P ss uW | tcq ss ps | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | R | defaults | ok | ok | 0.15 / 0.21 | 3.981 | 148.3 | 0.5903 | 3.939 | 280.5 | no (too wide for the layout) |
| 1 | R | wpm 0.42 wacc 0.42 | FAIL (72 bits) | FAIL (72 bits) | 1800.01 / 1800.10 | 0.991 | 57.6 | 0.0571 | 0.976 | 73.5 | no |
| 2 | C2 | defaults | FAIL (184 bits) | FAIL (184 bits) | 1800.02 / 1800.09 | 1.284 | - | - | 1.284 | - | no |
| 3 | C2 | wnr 1.0 wacc 0.64 | FAIL (184 bits) | FAIL (184 bits) | 1800.05 / 1800.14 | 1.643 | - | - | 1.644 | - | no (too wide for the layout) |
| 4 | J | defaults | FAIL (184 bits) | FAIL (184 bits) | 1800.08 / 1800.22 | 2.072 | - | - | 1.629 | - | no |
| 5 | P | wpm 0.42 | FAIL (72 bits) | FAIL (72 bits) | 1800.01 / 4.03 | 0.696 | - | - | 0.653 | - | no |
| 6 | P | wpm 0.5 | FAIL (72 bits) | ok | 4.35 / 1.11 | 0.759 | 61.3 | 0.0465 | 0.533 | 194.0 | no |
| 7 | P | defaults | ok | ok | 0.29 / 0.32 | 0.560 | 80.9 | 0.0453 | 0.541 | 99.3 | yes |
| 8 | P | wpm 0.84 | ok | ok | 2.03 / 0.37 | 0.588 | 77.9 | 0.0458 | 0.570 | 98.0 | no (too wide for the layout) |
| 9 | P | wpm 1.0 | ok | ok | 2.49 / 0.34 | 0.618 | 79.5 | 0.0491 | 0.595 | 99.2 | no (too wide for the layout) |
| 10 | P | wacc 0.55 | ok | ok | 0.84 / 0.68 | 0.585 | 80.2 | 0.0469 | 0.564 | 98.1 | no (too wide for the layout) |
| 11 | P | wacc 0.64 | ok | ok | 0.72 / 1.04 | 0.604 | 92.6 | 0.0559 | 0.581 | 126.0 | no (too wide for the layout) |
| 12 | P | wbcc 0.55 | ok | ok | 0.54 / 0.78 | 0.582 | 80.5 | 0.0469 | 0.565 | 98.0 | no (too wide for the layout) |
| 13 | P | wbcc 0.64 | ok | ok | 1.21 / 0.95 | 0.597 | 80.4 | 0.0480 | 0.580 | 98.2 | no (too wide for the layout) |
| 14 | P | wnr 0.55 | ok | ok | 0.70 / 0.60 | 0.562 | 78.6 | 0.0442 | 0.546 | 95.0 | no (too wide for the layout) |
| 15 | P | wnr 0.64 | ok | ok | 1.07 / 2.23 | 0.561 | 74.4 | 0.0418 | 0.549 | 92.9 | no (too wide for the layout) |
| 16 | P | wps 0.5 | ok | ok | 0.29 / 0.32 | 0.573 | 99.4 | 0.0570 | 0.551 | 112.1 | yes |
| 17 | P | wpb 0.55 | ok | ok | 1.03 / 0.62 | 0.561 | 79.7 | 0.0447 | 0.541 | 97.3 | yes |
| 18 | P | wpi 0.55 | ok | ok | 0.28 / 0.76 | 0.584 | 81.7 | 0.0477 | 0.568 | 100.4 | yes |
| 19 | P | wck1 0.55 wnm 0.55 | ok | ok | 1.11 / 0.93 | 0.581 | 81.2 | 0.0472 | 0.560 | 99.6 | no (too wide for the layout) |
| 20 | P | wpm 0.55 | ok | ok | 2.83 / 1.10 | 0.549 | 87.8 | 0.0481 | 0.534 | 112.4 | yes |
| 21 | P | wpm 0.55 wnr 0.55 | ok | ok | 2.67 / 1.26 | 0.551 | 82.8 | 0.0456 | 0.535 | 99.3 | no (too wide for the layout) |
| 22 | P | wpm 0.5 wbcc 0.55 | ok | ok | 3.66 / 0.56 | 0.564 | 86.3 | 0.0487 | 0.550 | 112.5 | no (too wide for the layout) |
| 23 | P | wnr 0.45 | ok | ok | 0.32 / 0.34 | 0.561 | 80.2 | 0.0450 | 0.542 | 97.9 | no (too wide for the layout) |
| 24 | P | wnr 0.45 wpb 0.55 | ok | ok | 1.00 / 0.89 | 0.561 | 79.1 | 0.0444 | 0.543 | 96.3 | no (too wide for the layout) |
| 25 | P | wnr 0.45 wpb 0.55 wacc 0.45 | ok | ok | 0.91 / 0.82 | 0.567 | 78.2 | 0.0443 | 0.549 | 94.0 | no (too wide for the layout) |
| 26 | P | wpm 0.42 wps 0.42 | FAIL (72 bits) | FAIL (72 bits) | 1800.01 / 4.03 | 0.696 | - | - | 0.653 | - | no |
| 27 | P | wacc 0.5 wbcc 0.5 | ok | ok | 0.57 / 0.53 | 0.588 | 78.2 | 0.0460 | 0.567 | 93.2 | no (too wide for the layout) |
| 28 | P | wns 0.55 | FAIL (72 bits) | FAIL (72 bits) | 0.30 / 0.31 | 0.768 | - | - | 0.738 | 86.2 | no (too wide for the layout) |
| 29 | P | wpi 0.64 wni 0.55 | ok | ok | 0.55 / 0.32 | 0.596 | 82.3 | 0.0490 | 0.580 | 101.2 | no (too wide for the layout) |
| 30 | P | wpb 0.64 | ok | ok | 0.59 / 0.87 | 0.562 | 79.2 | 0.0445 | 0.542 | 96.6 | yes **chosen** |
| 31 | P | wpb 0.71 | ok | ok | 0.33 / 1.28 | 0.563 | 78.8 | 0.0444 | 0.543 | 96.2 | no (too wide for the layout) |
| 32 | P | wpm 0.71 | ok | ok | 0.89 / 0.99 | 0.571 | 80.0 | 0.0457 | 0.550 | 98.0 | no (too wide for the layout) |
| 33 | P | wpm 0.71 wpb 0.64 | ok | ok | 0.33 / 0.91 | 0.572 | 78.6 | 0.0450 | 0.552 | 96.2 | no (too wide for the layout) |

Kept: captures at tt and ss, holds at tt and ss, and fits the floorplan (n <= 0.42 um, p <= 0.66 um). Candidate J is excluded by design (its m floats while CLK=1 when it holds 0), whatever its numbers; its 1 us hold only shows that leakage is slow.

## 24T we_tgff_1 on the same bench (sweep step, 12.5%)

- tt: capture ok, P 1.224 uW, tcq 199.1 ps, PDP 0.2438 fJ
- ss: capture ok, P 1.207 uW, tcq 263.7 ps, PDP 0.3184 fJ

## Chosen: point 30, candidate P

Sizes (um, L 0.15): wpi=0.42, wni=0.42, wck1=0.42, wnm=0.42, wpm=0.64, wnr=0.42, wpb=0.64, wnb=0.42, wps=0.42, wns=0.42, wacc=0.42, wbcc=0.42

Re-run at 50 ps step, 12.5% activity:

| corner | capture | hold worst mV | P uW | P_ff / P_clk uW | tcq rise / fall ps | PDP fJ | 24T capture | 24T P uW | 24T tcq ps | 24T PDP fJ | P ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 25C 1.8V | ok | 0.59 | 0.559 | 0.182 / 0.377 | 100.9 / 59.9 | 0.0437 | ok | 1.248 | 192.4 | 0.2402 | 0.45 |
| ss 25C 1.8V | ok | 0.87 | 0.546 | 0.175 / 0.372 | 129.1 / 76.4 | 0.0545 | ok | 1.190 | 255.4 | 0.3039 | 0.46 |
| ff 25C 1.8V | ok | 0.50 | 0.578 | 0.192 / 0.386 | 84.7 / 51.2 | 0.0382 | ok | 1.305 | 161.2 | 0.2103 | 0.44 |
| sf 25C 1.8V | ok | 0.68 | 0.547 | 0.173 / 0.374 | 95.6 / 50.3 | 0.0386 | ok | 1.260 | 190.2 | 0.2396 | 0.43 |
| fs 25C 1.8V | ok | 0.73 | 0.575 | 0.196 / 0.379 | 113.8 / 77.0 | 0.0537 | ok | 1.229 | 201.9 | 0.2481 | 0.47 |
| ss 100C 1.6V | ok | 0.31 | 0.433 | 0.137 / 0.296 | 182.7 / 96.7 | 0.0585 | ok | 0.948 | 320.2 | 0.3036 | 0.46 |

Other activities and a loaded Q: not run in this report (FFS_QUICK); see reports/ff_compare.md for 0%, 12.5% and 100% activity on the extracted netlists.

Power goal (below the 24T at 12.5%, tt): met (0.559 uW against 1.248 uW).

## The dynamic node r

r (the input stage output) has no driver while CLK=1 after a captured 0 with D still 0: its pull-up is off with CLK, its pull-downs off with D=0 and m=0. It drives only XP3 and XN4; m stays held by XN4 and, through XN8, by the slave's XN7, so the stored state does not depend on r. Apart from it and the inner nodes of series stacks (n1, ns, na), every node is driven in every state. That state held 1 us (`tclsh bench/ff/tspc_rfloat.tcl`, schematic):

- tt     r at 20 ns 1.986 V, at 1 us 1.944 V (min 1.944); m -0.0001 V, Q -0.0000 V (VDD 1.8)
- ss100  r at 20 ns 1.755 V, at 1 us 1.698 V (min 1.698); m 0.0001 V, Q 0.0000 V (VDD 1.6)
- ff     r at 20 ns 2.014 V, at 1 us 1.966 V (min 1.966); m -0.0000 V, Q 0.0000 V (VDD 1.8)
