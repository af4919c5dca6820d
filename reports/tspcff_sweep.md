# we_tspcff_1: sizing sweep around the drawn cell

Written by `make tspc-sweep` (bench/ff/tspc_robust_sweep.tcl, schematic netlists, the kit's models).
Each point is schematics/we_tspcff_1.spice with the devices named changed (w, l in um); 'chosen' is the drawn cell.
Robust: decks passed of 18 per corner (tspc_robust.tcl: 16 bits each; clock slews 0.01, 0.28, 1.5 ns at tt and
0.01, 0.63, 5 ns at ss by Q loads 0.5, 9, 162 fF at tt and 0.5, 13, 346 fF at ss; D changing in either clock phase). Capture: the
8-flip-flop bench at 50 MHz and 12.5% activity (tspc_bench.tcl), tt 25 C 1.8 V and ss 100 C 1.6 V; power per
flip-flop with its share of the clock buffer; tcq the mean clock-to-Q; PDP = power x tcq. Hold: worst distance
from the rail (mV) of m, qb, Q (and r where driven) after 1 us in each clock phase and state, tt / ss.
Kept: every robust deck, capture at both corners, hold within 50 mV.

| point | change | robust tt / ss | capture tt / ss | hold mV tt / ss | P tt uW | tcq tt ps | PDP tt fJ | P ss uW | tcq ss ps | PDP ss fJ | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen | - | 18/18 / 18/18 | ok / ok | 0.89 / 0.17 | 1.320 | 169 | 0.223 | 1.041 | 268 | 0.279 | yes |
| xn1_l015 | XN1 l=0.15 | 18/18 / 18/18 | ok / ok | 0.25 / 0.17 | 1.316 | 169 | 0.222 | 1.037 | 268 | 0.278 | yes |
| xn1_l05 | XN1 l=0.5 | 17/18 / 18/18 | ok / ok | 0.89 / 0.16 | 1.317 | 169 | 0.222 | 1.039 | 268 | 0.279 | no |
| xn3_l05 | XN3 l=0.5 | 18/18 / 12/18 | ok / ok | 0.45 / 0.08 | 1.267 | 173 | 0.219 | 1.000 | 277 | 0.277 | no |
| xn3_l20 | XN3 l=2.0 | 18/18 / 18/18 | ok / ok | 0.30 / 0.39 | 1.433 | 172 | 0.247 | 1.131 | 275 | 0.311 | yes |
| xp5_l035 | XP5 l=0.35 | 18/18 / 12/18 | ok / ok | 0.86 / 0.27 | 1.312 | 155 | 0.204 | 1.038 | 254 | 0.264 | no |
| xp4_l035 | XP4 l=0.35 | 18/18 / 18/18 | ok / ok | 0.46 / 0.40 | 1.409 | 173 | 0.243 | 1.111 | 275 | 0.305 | yes |
| xn9_l015 | XN9 l=0.15 | 18/18 / 18/18 | ok / ok | 0.90 / 0.18 | 1.212 | 166 | 0.201 | 0.957 | 260 | 0.249 | yes |
| xn42_042 | XN4 w=0.42, XN2 w=0.42 | 18/18 / 12/18 | ok / ok | 1.63 / 0.24 | 1.263 | 180 | 0.227 | 1.002 | 297 | 0.298 | no |
| xn58_042 | XN5 w=0.42, XN8 w=0.42 | 18/18 / 18/18 | ok / ok | 0.99 / 0.18 | 1.230 | 176 | 0.217 | 0.966 | 290 | 0.280 | yes |
| xp6_042 | XP6 w=0.42 | 18/18 / 18/18 | ok / ok | 0.90 / 0.18 | 1.291 | 194 | 0.250 | 1.018 | 320 | 0.326 | yes |
| xp12_042 | XP1 w=0.42, XP2 w=0.42 | 18/18 / 12/18 | ok / ok | 0.26 / 0.19 | 1.285 | 172 | 0.222 | 1.011 | 277 | 0.280 | no |
| out_small | XP8 w=0.64, XN7 w=0.42 | 18/18 / 14/18 | ok / ok | 0.92 / 0.16 | 1.311 | 172 | 0.225 | 1.034 | 276 | 0.285 | no |
| we_tgff_1 | - | - | ok / ok | 0.02 / 0.01 | 1.237 | 186 | 0.230 | 0.955 | 318 | 0.304 | reference |

Failed robust decks (clock slew / load):

- xn1_l05: tt 1.50 ns / 162.1 fF (one D timing)
- xn3_l05: ss 0.63 ns / 0.5 fF (both D timings); ss 0.63 ns / 13.2 fF (both D timings); ss 0.63 ns / 346.4 fF (both D timings)
- xp5_l035: ss 5.00 ns / 0.5 fF (both D timings); ss 5.00 ns / 13.2 fF (both D timings); ss 5.00 ns / 346.4 fF (both D timings)
- xn42_042: ss 5.00 ns / 0.5 fF (both D timings); ss 5.00 ns / 13.2 fF (both D timings); ss 5.00 ns / 346.4 fF (both D timings)
- xp12_042: ss 5.00 ns / 0.5 fF (both D timings); ss 5.00 ns / 13.2 fF (both D timings); ss 5.00 ns / 346.4 fF (both D timings)
- out_small: ss 0.01 ns / 346.4 fF (both D timings); ss 0.63 ns / 346.4 fF (both D timings)

Why each point was tried:

- chosen: the drawn sizes (schematics/we_tspcff_1.spice)
- xn1_l015: D pull-down on r at minimum length (the first drawing)
- xn1_l05: XN1 L 0.5
- xn3_l05: r-m hold device XN3 L 0.5
- xn3_l20: XN3 L 2.0 (the second drawing)
- xp5_l035: m keeper pull-up XP5 L 0.35
- xp4_l035: m precharge XP4 L 0.35
- xn9_l015: m keeper into ns, XN9, at minimum length
- xn42_042: evaluate stack XN4/XN2 at 0.42
- xn58_042: qb pull-down stack XN5/XN8 at 0.42
- xp6_042: qb pull-up XP6 at 0.42
- xp12_042: r pull-up stack XP1/XP2 at 0.42
- out_small: output inverter 0.64 / 0.42

Lowest tt PDP among the kept points: xn9_l015.
