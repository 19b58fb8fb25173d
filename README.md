# Meason

Meason is an analog IP block in SKY130 that monitors the current returning through the local
return electrode of a photovoltaic subretinal stimulator. A transimpedance amplifier holds the
electrode at a mid-rail virtual ground (vcm), carries ±20 µA through a 25 kΩ res_high_po
feedback resistor into a 2 pF next-stage load, and reaches 1 nA rms of input current noise from
10 Hz to 100 kHz. At every power-up it trims its own input offset: the op-amp runs open loop with
both inputs at vcm, a StrongARM comparator reads the sign of its output, and a SystemVerilog
successive-approximation search sets a 6-bit trim DAC in the op-amp's first-stage load. Any
offset left on the electrode would drive DC into tissue, so the trimmed residual is held under
0.6 mV.

The datasheet, with the electrical characteristics over the corners, the main curves and notes
on overload, drift and the transimpedance spread, is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
                       Cf 2 pF (MIM)
                  +--------||--------+
                  |                  |
          fb -----+--/\/\/\/\/\------+-----------------+----> out (2 pF next stage)
          |          Rf 24.85 kOhm                     |
        sw_in                          sw_fol          |
          |                     +-------o/o-----------+|
  elec ---+---sw_sense---+------+ inn (-)              ||
                         |          op-amp ------------++---> comparator (out vs vcm) --> cmp
  vcm -------sw_cal------+    +---- inp (+)            |
  vcm ------------------------+      |   \             |
                 bias (beta multiplier) vbp   trim DAC t[5:0], half unit
  search logic (meason_sar): cmp --> trim[5:0], run, eval, strobe, ready, sat
  kit cells (sky130_fd_sc_hd): switch phases from eval, drivers of every switch gate and DAC bit
```

The op-amp senses the electrode through sw_sense, which carries no current, while the signal
current flows through sw_in into Rf, so the electrode is the virtual ground whatever the switch
resistance. The transimpedance is Rf plus the on-resistance of sw_in (out = vcm − Zt·I(elec)). Four
MIM units (about 5 pF) decouple vcm at the op-amp, so the input pair's tail cannot pull inp
through the source resistance of the system's vcm.

| mode | sw_in, sw_sense | sw_cal | sw_fol | op-amp |
|---|---|---|---|---|
| run | on | off | off | closed loop through Rf and Cf |
| calibrate, reset | off | off | on | unity-gain follower |
| calibrate, evaluate | off | on | off | open loop, both inputs at vcm, half unit on |
| en low | off | off | off | bias off, electrode isolated |

While rst_n is low with en high, the switches are set as in the reset phase of calibration, so
the op-amp waits as a follower.

## Results

All four sign-offs (signoff/meason.toml, signoff/channel.toml, signoff/core.toml and
signoff/leaves.toml) end SIGNOFF PASS. The tables are spec/table.md as `signoff run` wrote them
in `.ci/run` on a clean clone of commit 9d6fee0, with a netlist column added by
scripts/datasheet_table.py, except the two slack rows of the search logic, which come from the
run on bf9f1b1, after the logic gained the integrator's part, and the two rows of the search
logic's timing views, which come from the run on 9b3d3e6 below. The whole analog channel is
drawn as one macro, and every bench that instantiates the channel (chain, noise, step, psrr,
peaking, and the model's channel noise) simulates the macro's flat extraction, capacitance only, with every leaf, the kit-cell drivers
and the wiring between them ("extracted macro"). The offset, op-amp noise, loop and bias benches
probe or break the circuit between the leaves, so they join the leaves' own extractions in the
deck ("extracted leaves"). signoff labels a row "on the schematic" when its bench holds kit cells
of its own (the chain's input buffers). The chain and offset rows hold 10 fixed mismatch seeds at
each of their four corners (tt 1.8 V 27 C, ss_cold 1.62 V 0 C, ss_hot 1.62 V 70 C, ff_hot
1.98 V 70 C), the logic and flow rows run once with no analog corner, and the other rows one
plain run at each of the five corners (the four and fs_hot, the kit's fs at 1.62 V 70 C). The
datasheet gives the least, typical and greatest figure of each row. The macro's flat extraction
orders its devices anew, so the chain's seeds draw other mismatch than they did on the separate
leaves (worst residual 0.191 mV here, 0.086 mV on the leaves).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Residual input offset after power-up calibration, magnitude at 100 us, 10 mismatch seeds | at most 0.6 | 0.1323 | mV | ss_cold sample 9 | 0.0059 | 0.1323 | met on the schematic | extracted macro |
| Input offset before trim (mid-scale code), reported, 10 mismatch seeds | no limit | -0.22792 | mV | tt sample 1 | -0.70385 | 0.54007 | measured (stretch) | extracted leaves |
| Input-referred current noise, 10 Hz to 100 kHz, 10 kOhm load, feedback resistor included (.noise) | at most 1 | 0.72372 | nA rms | ss_hot | 0.67516 | 0.72372 | met | extracted macro |
| Op-amp input voltage noise at 10 kHz (.noise) | at most 12 | 11.693 | nV/rtHz | ss_hot | 9.8804 | 11.693 | met | extracted leaves |
| Loop phase margin with the Randles electrode | at least 55 | 79.325 | deg | ff_hot | 79.325 | 88.535 | met | extracted leaves |
| 20 uA biphasic step into the Randles electrode, settling to 1%, slowest edge | at most 10 | 3.502 | us | ss_cold | 0.382 | 3.502 | met | extracted macro |
| Supply ramp start to calibration done, 1 MHz clock, logic in d_cosim | at most 100 | 79.563 | us | fs_hot | 79.549 | 79.563 | met on the schematic | extracted macro |
| Reference within 2% of its final current, from the start of a 10 us supply ramp | at most 25 | 13.476 | us | fs_hot | 10.59 | 13.476 | met | extracted leaves |
| Supply current after calibration, zero input current | at most 160 | 147.88 | uA | tt | 147.88 | 147.88 | met on the schematic | extracted macro |
| Supply rejection at 1 kHz, referred to the input, at the trim code that the power-up search finds | at least 60 | 76.042 | dB | ss_cold | 76.042 | 87.164 | met on the schematic (stretch) | extracted macro |
| Transimpedance of the calibrated channel, +-20 uA biphasic pulse, mean of both phases | at least 24.25, at most 25.75 | 24.945 | kOhm | tt | 24.945 | 24.945 | met on the schematic | extracted macro |
| Smaller transimpedance of the two phases of the +-20 uA pulse after power-up calibration | at least 20, at most 31 | 21.911 | kOhm | ff_hot | 21.911 | 29.044 | met on the schematic | extracted macro |
| Model integrated noise against the transistors, 10 Hz to 100 kHz, 10 kOhm load | at most 1.5 | 0.14688 | dB | ss_cold | 0.030249 | 0.14688 | met on the schematic | model |
| Self-checking RTL bench of the offset search | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and gates |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and gates |
| Worst setup, hold, recovery or removal slack of the hardened search logic, slow corner, 5% derate | at least 0 | 0.291 | ns | tt | 0.291 | 0.291 | met | routed |
| Worst setup, hold, recovery or removal slack of the hardened search logic, fast corner, 5% derate | at least 0 | 0.079 | ns | tt | 0.079 | 0.079 | met | routed |
| Routing, DRC and antenna violations of the hardened search logic | at most 0 | 0 |  | tt | 0 | 0 | met | routed |
| Closed-loop peaking of the calibration follower from vcm to out, reset phase, within what 45 deg of phase margin gives | at most 2.34 | 0.93776 | dB | ss_cold | 0.48227 | 0.93776 | met | extracted macro |
| Largest difference of a timing view's clock-to-output delay at 25 fF from report_checks on the routed netlist at the view's corner, with its kit Liberty and the routed parasitics, no derate | at most 5 | 3.64 | % | tt | 3.64 | 3.64 | met | routed |
| Nominal voltage and temperature in the timing views that differ from their corner's kit Liberty | at most 0 | 0 |  | tt | 0 | 0 | met | routed |

The stretch row psrr is printed and gates nothing. Its bench (scripts/psrr_search.py) finds the
code of the power-up search at each corner and reads the rejection there. The op-amp's load
sets da at the second stage's gate level (doc/design_review.rst, row AH), so the trim search
finds code 32 or 33 for the nominal die at every corner and crossing (the chain ends at 31 to 33
at the corners). psrr reads 76.0 dB or more there at the corners and 69.4 dB or more at the
crossings (doc/corners.rst and doc/crossings_table.rst).
Codes 26 and 38, six steps either side, still give 61.4 dB or more at ss_cold and ss_hot
(`signoff sim signoff/meason.toml psrr --corner ss_cold,ss_hot --at code=26,38`), and the 45
chains of the CI run (ten seeds at four corners and the plain run at five) end between codes 29
and 35. The project's row follower_peaking reads the
calibration follower's closed-loop peaking on the macro (doc/corners.rst, "The macro"). The faults check catches all three planted faults of
the channel: sw_sense strapped to fb in the macro's wiring (caught by settling), sw_cal's gate
lines swapped in the macro's wiring (caught by model_noise) and strobe one clock early (caught by
logic_failures).

`signoff run signoff/channel.toml` judges the macro alone (verdict SIGNOFF PASS): zero DRC errors
in KLayout's deck and Magic's rules, an LVS match of the flat extraction (447 MOS, 9 MIM units, 21
resistor strips), the LEF check, the planted layout fault caught (the fb strap landing on
sw_sense's electrode side), and the specification's noise row on the macro.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred current noise, 10 Hz to 100 kHz, 10 kOhm load, feedback resistor included, drawn and extracted channel (.noise) | at most 1 | 0.71547 | nA rms | fs_hot | 0.65367 | 0.71547 | met |

`signoff run signoff/core.toml` judges the drawn core alone (verdict SIGNOFF PASS): zero DRC errors
in KLayout's deck and Magic's rules, an LVS match, the planted layout fault caught (the Miller
plate on vss), and this row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Op-amp input voltage noise at 10 kHz, drawn and extracted core (.noise) | at most 12 | 10.885 | nV/rtHz | fs_hot | 9.1414 | 10.885 | met |

`signoff run signoff/leaves.toml` judges the seven drawn leaves (verdict SIGNOFF PASS): zero DRC
errors, LVS matches for every leaf, the planted layout fault caught (the comparator's latch strap
on the wrong drain), and these rows of the project's own, each on its extracted leaf. The trip
point comes from a bisection deck (bench/comp_trip.sp) over 10 mismatch seeds at tt, ss_cold,
ss_hot and ff_hot, the other rows from one run at each of the five corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference within 2% of its final current from the start of a 10 us supply ramp, drawn and extracted bias | at most 25 | 13.467 | us | fs_hot | 10.584 | 13.467 | met |
| Comparator trip point (input offset), drawn and extracted comparator, 10 mismatch seeds | at least -30, at most 30 | 16.125 | mV | ss_cold sample 8 | -13.125 | 16.125 | met |
| On-resistance of sw_in, worst of vcm - 50 mV, vcm and vcm + 50 mV, drawn and extracted | at most 500 | 443.45 | Ohm | ss_cold | 66.335 | 443.45 | met |
| On-resistance of sw_sense at vcm, drawn and extracted | at most 1000 | 895.95 | Ohm | ss_cold | 140.39 | 895.95 | met |
| On-resistance of sw_fol at vcm, drawn and extracted | at most 1000 | 298.23 | Ohm | ss_cold | 46.794 | 298.23 | met |
| On-resistance of sw_cal at vcm, drawn and extracted | at most 2000 | 1639.7 | Ohm | ss_cold | 264.51 | 1639.7 | met |
| Rf plus the on-resistance of sw_in at 10 Hz, drawn and extracted feedback network and switch | at least 20, at most 31 | 29.127 | kOhm | fs_hot | 21.924 | 29.127 | met |

Figures outside the rows, the crossings and the mismatch runs are in doc/corners.rst, the model
and the calibration yield in doc/model.rst, and the review findings with the run that covers
each in doc/design_review.rst.

![Chain at tt](doc/chain_tt.png)

The chain bench at tt, plain run with the extracted core (`make plot`, which runs the bench and
scripts/plot_chain.py), from a revision before the leaves were drawn and not rerun since (on
this revision the plain run at tt ends at code 36 with 0.056 mV of residual): the supply ramps over 10 us and the bias starts with it, the search tries
bits 5 to 0 from 32 us (each evaluate drives out away from vcm by the integrated residual), ready
rises at 79.5 us with code 32, and the ±20 µA pulses from 105 us move out by ∓0.50 V. The
electrode sits within 0.5 mV of vcm on each plateau, with spikes at the 100 ns current edges.

## Layout

![meason_channel layout](doc/meason_channel_layout.png)

meason_channel, the whole analog channel as one hard macro of 274.4 × 240.7 µm (0.0660 mm²,
aspect 1.14), drawn by scripts/layout/meason_channel.tcl (`make layout`, which also writes its
LEF abstract) and pictured by `make layout-png`. The script reads the drawn leaves from their
GDS, places them with the kit cells and the vcm decoupling, and joins them with straps. It
extracts as 447 MOS, 9 MIM units and 21 resistor strips, and matches its schematic in LVS.

- The core sits at the macro's origin. The left corner inside its guard ring is empty in the
  core's own layout, so sw_sense, sw_fol and sw_cal stand there with their inn straps on the
  core's inn trunk, which makes inn under 15 µm of strap outside the core. sw_in and the
  feedback network stand beside them, fb is 6 µm of m2 and elec 1 µm between sw_in and
  sw_sense.
- The comparator stands in the core's other empty corner, beside its out and inp trunks.
- The four vcm decoupling units (MIM, 25 × 25 µm) lie over the trim DAC, where the core has no
  m3 or m4, with their bottom plates on the core's guard ring.
- The bias lies above the core with its vbp trunk over the core's. vbp runs straight down on m3
  between two vss shields, and where eval_b crosses it, vbp bridges on m4 over a grounded m3
  patch. No other switching line crosses elec, inn, fb or vbp.
- The 25 kit-cell drivers stand in two rows above the core, the switch phases over the switches
  and the bit drivers east of the core's bit pins, away from the input pair, with a tap cell at
  most 10 µm from the next. Outputs reach their pins down channel tracks below the rows and
  inputs come in on tracks above them.
- Pins are m3 boxes on the edges (elec, vcm and out on the south edge, the logic pins on the
  north edge), and vdd and vss are m4 straps along the north and south edges.

| pin | edge | layer | x from the west edge (µm) |
|---|---|---|---|
| elec | south | met3 | 58.70 |
| vcm | south | met3 | 203.01 |
| out | south | met3 | 206.71 |
| vss | south | met4 strap | whole width |
| run | north | met3 | 54.35 |
| eval | north | met3 | 65.39 |
| en | north | met3 | 109.00 |
| t5, t4, t3, t2, t1, t0 | north | met3 | 260.20 to 266.20, 1.2 µm apart |
| strobe | north | met3 | 267.40 |
| cmp | north | met3 | 269.18 |
| vdd | north | met4 strap | whole width |

The search logic's routed block sits north of the channel. The nets between the two blocks are
its trim[5:0] to the channel's t5 to t0, run, eval and strobe to the pins of the same names, and
the channel's cmp back to its cmp. en reaches both blocks from the IP's pin.

| view | meason_channel | meason_sar (search logic) |
|---|---|---|
| SPICE netlist | spice/meason_channel.spice with the leaves' files in spice/ (schematic); build/extracted/meason_channel.spice from `signoff extract signoff/channel.toml meason_channel` (extraction, capacitance only) | build/spice/meason_sar.spice (`make flow`, from 6_final.v by scripts/flow/write_spice.tcl) |
| GDS | build/gds/meason_channel.gds (`make layout`) | build/flow/results/sky130hd/meason_sar/base/6_final.gds (`make flow`) |
| LEF | build/lef/meason_channel.lef (`make layout`) | build/flow/results/sky130hd/meason_sar/base/meason_sar.lef (`make flow`) |
| Liberty | | meason_sar_slow.lib (ss_100C_1v60) and meason_sar_fast.lib (ff_n40C_1v95) beside the LEF (`make flow`, scripts/flow/write_view.tcl) |
| Verilog | | rtl/meason_sar.sv, and the routed netlist 6_final.v beside the GDS |
| model | model/meason_model.py | |

![meason_core layout](doc/meason_core_layout.png)

meason_core (op-amp and trim DAC), 273 × 167 µm, drawn by scripts/layout/meason_core.tcl in
Magic (`make layout`, into build/gds/) and pictured by `make layout-png`. It extracts as 260
MOS, three MIM units and one resistor.

- The input pair (40 fingers of 25 µm a side) stands in two rows, each ABBA five times and
  mirrored in the other, with a dummy at each end whose gate is tied to vdd.
- The mirror load (three L = 8 µm devices a side, in series) is one interdigitated row on the
  pair's axis, with dummies whose gates are tied to vss. Its gates are on g.
- Below it, three rows carry the parts that centre the trim: the diode pair M8 and M9 (ABBA,
  L = 20 µm), the two replica stacks that set g, and MPc in its own well on tg. MPg's three
  fingers lead the tail's row on vbp.
- The trim DAC is two rows of 35 columns under shared gate bands on vbp, with bits 5 to 1
  centred between the rows and five dummy units. The map is in spice/meason_trimdac.spice.
- The tail and output sources share a row on vbp. The second stage (six fingers), Rz and the
  three Miller MIM units sit beside the pair, and a substrate guard ring surrounds the core.
- The pair's wells are tied to the tail, and the dummies of the pair sit on the tail too.

![Drawn leaves](doc/meason_leaves_layout.png)

The leaves, left to right: meason_bias, meason_comp, meason_feedback, then the four switches
meason_tgate_in, _sense, _fol and _cal. Each is drawn by its own script in scripts/layout/
(the four switches share meason_tgate.tcl), and every script, the core's too, sources the
primitives of scripts/layout/primitives.tcl (rectangles, contacts and vias, wires, device rows,
taps and the guard ring). Sizes and extracted devices (capacitance only):

| leaf | size (µm) | extracts as | matching |
|---|---|---|---|
| meason_bias | 155.1 × 43.1 | 36 MOS, 14 resistors | Mnb split in halves on both sides of Mna, so both centroids share the row's centre; Rref as 12 strips of 24.89 µm between two dummy strips; dummies at the ends of each row |
| meason_comp | 20.1 × 18.0 | 27 MOS | input pair as a cross-coupled quad (ABBA over two rows) with matched drain crossings, a mirrored StrongARM and latch, the strobe fed up both edges |
| meason_feedback | 68.7 × 35.4 | 6 resistors, 2 MIM | Rf in four strips between two dummy strips, Cf as two equal MIM units |
| meason_tgate_in | 13.3 × 8.7 | 14 MOS | finger rows with the small diffusion inside |
| meason_tgate_sense | 9.9 × 6.7 | 8 MOS | as sw_in |
| meason_tgate_fol | 18.5 × 6.7 | 24 MOS | as sw_in |
| meason_tgate_cal | 7.7 × 7.7 | 4 MOS | as sw_in |

Each leaf has a tap ring or rails on both wells. The resistors of the bias and feedback network
count their dummy strips, which are shorted to vss.

![meason_sar layout](doc/meason_sar_layout.png)

meason_sar (the search logic) goes through the kit's stock OpenROAD flow on sky130hd
(scripts/flow/run_flow.sh with its config.mk and SDC, `make flow`, into build/flow) and is
pictured by `make flow-png`. The routed block holds 328 cells (3,561 µm², without fill and tap
cells) on a 102.9 × 102.9 µm die, with no routing, DRC or antenna violation (flow bench).

`make flow` also writes the block's views listed with the macro's above. The LEF abstract comes
from the stock flow's generate_abstract step, run in the same call as finish, and the SPICE
netlist is written from 6_final.v by Yosys (scripts/flow/write_spice.tcl). Each timing view is
written by OpenSTA's write_timing_model from 6_final.odb, 6_final.sdc and 6_final.spef, with
propagated clocks and a source latency of zero, in an OpenROAD session that reads only its own
corner's kit Liberty (scripts/flow/write_view.tcl). The views hold nominal delays, without the
SDC's 5% derate. The views bench compares every clock-to-output arc at 25 fF with report_checks
on 6_final.v at the same corner, and each header with the kit Liberty's
(`signoff sim signoff/meason.toml views`, routed block with its extracted parasitics):

| view | nom_voltage, nom_temperature | clk to run at 25 fF, rise / fall | clk to trim[5] at 25 fF, rise / fall | worst arc against report_checks |
|---|---|---|---|---|
| meason_sar_slow.lib | 1.60 V, 100 C | 1.966 / 2.003 ns | 2.318 / 1.877 ns | pkb fall, −2.9% |
| meason_sar_fast.lib | 1.95 V, −40 C | 0.722 / 0.698 ns | 0.792 / 0.658 ns | pkb rise, −3.6% |

The flow's pin placer spreads the signal pins over all four edges:

| edge | layer | pins |
|---|---|---|
| west | met3 | cal_en, en, eval, frame, pka, ready, rst_n, run, valid |
| east | met3 | count[7:0], sat2, trim2[0] |
| north | met2 | clk, cmp, cmp2, pkb, sat, strobe, trim[5:0], trim2[5:1] |
| south | met2 | ci_rst, count[11:8], ovf |

VDD and VSS are three and four met5 stripes across the core. The abstract's OBS covers the placed
area on every layer from nwell to met5. The SPICE netlist has one subcircuit meason_sar with VDD
and VSS last among its pins. Each of its 328 instances is a kit cell in the port order of the
kit's SPICE netlist, with VPWR and VPB on VDD and VGND and VNB on VSS. Fill and tap cells are
left out, as in 6_final.v, because they hold no transistors.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vcm | input | mid-rail reference from the system, vdd/2 |
| elec | analog | return electrode, current in is positive |
| out | output | vcm − Zt·I(elec), drives 2 pF |
| clk | input | 1 MHz logic clock |
| rst_n | input | reset, low active; the calibration starts on its release |
| en | input | low resets the logic, opens every switch and stops the bias |
| cal_en | input | low applies mid-scale (100000) without a search |
| ready | output | high once the trim code is applied and the channel runs |
| sat | output | high when the search ended at code 0 or 63 |
| trim[5:0] | output | trim code |

The search logic also holds the digital part of the charge-balance integrator, which will count
the net charge of each frame on chip. Its analog part (the integrator's op-amp meason_intamp,
its packet reference, Ri and their drivers) is not in the channel's decks yet, so these pins
are built and tested in the logic bench and the flow only:

| pin | direction | function |
|---|---|---|
| cmp2 | input | sign of the integrator's packet that ends at this clock edge |
| frame | input | a frame runs from its rise to its fall, asynchronous |
| trim2[5:0], sat2 | output | the integrator's trim code, found in step with trim[5:0] |
| pka, pkb | output | packet enables of the integrator's two reference capacitors, pka set on rising edges and pkb on falling edges |
| ci_rst | output | shorts the integrator's capacitor, high whenever no frame runs and for the first clock of a frame |
| count[11:0] | output | net packets of the frame, two's complement, saturating |
| valid, ovf | output | count final; count saturated in this frame |

## Power-up sequence

The logic waits 20 clocks from the release of rst_n for the bias, with the follower closed. It
then decides bits 5 to 0, eight clocks a bit: the trial code settles with the follower for
three clocks (four from the second bit on), the op-amp integrates its residual offset for 3.5
clocks with sw_cal closed and the half unit on, and the comparator is strobed on the falling clock
edge of the last evaluate clock. A bit is cleared when out ends above vcm. The code is then
applied and run and ready are asserted, about 68 clocks after rst_n. The half unit moves the trip
point by half an LSB during evaluate only, so the code left in run mode is the nearest one.

At a 1 MHz clock, ready therefore comes within 100 µs of the start of the supply ramp only when
rst_n is released no later than 32 µs after that start. The chain bench ramps the supply over
10 µs and releases rst_n at 12 µs, and ready rises at 79.56 µs at worst (fs_hot, extracted macro,
the clean-clone CI run of 9b3d3e6).

## Tools

The project needs these tools on the PATH:

- `signoff`, the sign-off tool, which runs every bench at every corner and judges each figure
  against the specification's limits, locked in signoff/meason.limits.toml,
  signoff/core.limits.toml, signoff/leaves.limits.toml and signoff/channel.limits.toml.
  The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
  OPEN means every failure is listed in signoff/pending.
- ngspice 45 with XSPICE d_cosim and its Icarus interface (ivlng), Icarus Verilog 13.
- Magic 8.3 (the layout script, and signoff's extraction and DRC), netgen (signoff's LVS) and
  KLayout (signoff's DRC, and the layout pictures through $PYTHON_EXE's klayout module).
- Yosys with read_slang (the logic bench's gate-level netlist), and OpenROAD with its
  flow scripts in $FLOW_HOME and OpenSTA (the search logic's layout and timing).
- The SKY130 PDK under $PDK_ROOT (sky130A, sky130_fd_pr and sky130_fd_sc_hd).
- Python 3 with its venv module (python3-venv on Debian). The first `make` of the main job or
  of the tests installs the pinned numpy, matplotlib and pytest of requirements.txt into a
  virtual environment in build/venv, and installs them again when requirements.txt changes.
  The tests, the scripts of the make targets and the scripts of the benches run with
  build/venv/bin/python, so `signoff sim` and `signoff run` need `make all` first. The model and
  its bench use numpy alone, so scipy is not needed.

## Running

The main job builds the search logic (for d_cosim and through the OpenROAD flow), the drawn
leaves and the channel macro, then runs the whole channel at the typical corner (supply ramp, bias start-up,
calibration in d_cosim, then the ±20 µA pulses), printing its figures (`SAMPLES=10` adds the ten
mismatch seeds):

    make chain

The tests (measurement scripts, the model, the table scripts and the search logic's restart
case):

    make test

One plain chain run at tt on the macro's flat extraction took 64.7 s of CPU on the 8-core machine
of the figures below (one ngspice thread, other jobs running).
One trip-point run of bench/comp_trip.sp on the extracted comparator takes 4 to 6 s of CPU.
`make flow` took 162 s of CPU and 113 s of wall time at NUM_CORES = 2 on the 8-core machine, of
which the two timing views took about 2 s. `make bench BENCH=step CORNER=ss_hot` runs one bench at one corner,
`make blocks` runs the block benches at tt, and `make signoff` runs the channel's sign-off.
Records outside CI:

| target | what it runs | result | last run, 8-core machine |
|---|---|---|---|
| `make crossings` | each block's shortest bench at seven crossings | doc/crossings_table.rst | 2.6 min, 10.9 CPU-min (JOBS=8) |
| `make montecarlo` | 100 offset seeds at each corner, 10 chain seeds on another draw, 10 psrr seeds at ss_cold | doc/montecarlo_table.rst | 9.5 min, 26.9 CPU-min (JOBS=3, 8-core machine; before its psrr step was added) |
| `make yield` | 30 seeds of the model, offset and comparator benches at each corner, then 10⁵ power-ups a corner through the model | doc/yield_table.rst, doc/yield_histogram.png | 49.7 min, 147 CPU-min (YIELD_JOBS=3, 8-core machine) |
| `make curves` | the benches behind the datasheet's curves | doc/*.png | 2.0 min, 3.8 CPU-min (JOBS=3, 8-core machine) |
| `make plot` | the chain at tt | doc/chain_tt.png | 1.1 min, 1.1 CPU-min |

`.ci/run` builds everything, runs the tests and every sign-off of signoff/ from a clean clone,
and prints its own CPU and wall time at the end. One run in a clean clone of commit 9b3d3e6 with
CI=true, an empty HOME and shared/ beside it, on an 8-core machine without other jobs, took
12.1 minutes of wall time (724 s) and 65.8 CPU-minutes (3,869 s user and 79 s system), with 422
tests passed and all four sign-offs SIGNOFF PASS. Its least, typical and greatest figures of
every row equal those of the run on bf9f1b1 (doc/datasheet_table.rst compared), and it adds the
two rows of the timing views. CI was not run on a machine with fewer cores; its CPU time alone
puts a 2-core run at about 35 minutes.

## Files

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | meason_sar (search logic) and its d_cosim wrapper |
| model/ | the Python model of noise, offset trim, the search, finite gain and the integrator's count |
| bench/ | ngspice decks, one a bench, the model's decks (bench/model), the logic's testbenches (bench/logic) and the crossings configuration |
| scripts/ | measurement scripts run after a bench, the model, logic and flow benches, the table and plot scripts, the layout scripts with their shared primitives (scripts/layout) and the flow (scripts/flow) |
| tests/ | pytest tests, test inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, model, design review findings, design failures, corners and mismatch, calibration yield, plots |
