# we_tspcff_1 sizing

Made by: `tclsh bench/ff/tspc_sweep.tcl` (bench: bench/ff/tspc_bench.tcl; 0 min).

Bench: 1.8 V, 50 MHz, one clock buffer driving 8 flip-flops, D through a 2-inverter buffer, each Q into a minimum inverter + 1 fF. Power per flip-flop = (flip-flop supply + clock-buffer supply) / 8 (so the CLK pin's load is paid for; D buffer and Q loads not counted). Data: 64 generated bits after 2 warm-up bits, 12.5% = 8 toggles. Capture: Q of flip-flops 1 and 8 within 10% of the right rail 9 ns after each edge (CLK high) and 19 ns after (CLK low, master following the next bit). Hold: CLK stopped 1 us in each phase with each state, D at the other value; m, mb, q, qb within 50 mV of the rails. tcq: CLK 50% to Q 50%, mean over all Q toggles. PDP = power x mean tcq. Sweep step 100 ps; chosen point and 24T re-run at 50 ps.

Every candidate: 17 devices, 8 pfet_01v8_hvt + 9 nfet_01v8, 5 gates on CLK, L = 0.15 um.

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
