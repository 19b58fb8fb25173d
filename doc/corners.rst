Corners and mismatch
====================

The channel is signed off at five corners, each with vcm at half the supply. The whole analog
channel is drawn as one macro (meason_channel), and every deck that instantiates it simulates the
macro's flat extraction, capacitance only, with its own wiring between the leaves and the kit
cells. The section "The macro" and the trim-search table below come from that extraction, with
the core redrawn for the centred trim, and doc/crossings_table.rst from ``make crossings`` on
the same sources. The table of the locked corners and the mismatch notes further down come from
commit b51fa05, before the macro was drawn and before the trim was centred, when the leaves were
extracted one by one and the routes between them were estimated wire loads. They were not rerun,
unless marked.

The macro
---------

The follower cannot be probed inside a flat extraction, so its margin on the macro is read from
its closed-loop response in the reset phase (bench/peaking.sp): the peaking of out over vcm at the
channel's own vcm pin, with the Randles electrode on elec and 2 pF on out, and the overshoot of a
10 mV step on vcm. A two-pole loop with 45 deg of phase margin peaks by 2.35 dB, which is the
bound of the project's row follower_peaking (at most 2.34 dB). The equivalent margin below is
the two-pole margin with the same peaking. This follower is not a two-pole loop (the nulling
zero returns phase above the peak, and part of vcm reaches out around the loop), so the
equivalent reads 2 to 15 deg below the loop bench's broken-loop margin and ranks the corners
differently. It is the conservative reading.

The figures come from ``signoff sim signoff/meason.toml peaking --corner
tt,ss_cold,ss_hot,ff_hot,fs_hot`` and ``signoff sim bench/crossings.toml peaking --corner ...``
on the extracted macro with the redrawn core (the centred trim), the crossings from ``make
crossings``.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Peaking (dB)
     - Peak at (MHz)
     - Closed-loop bandwidth (MHz)
     - Equivalent margin (deg)
     - Step overshoot (%)
   * - tt
     - 0.59
     - 3.8
     - 13.8
     - 56.9
     - 8.9
   * - ss_cold
     - 0.94
     - 3.2
     - 9.1
     - 54.1
     - 12.2
   * - ss_hot
     - 0.63
     - 3.2
     - 11.4
     - 56.6
     - 8.6
   * - ff_hot
     - 0.55
     - 5.0
     - 25.3
     - 57.3
     - 11.9
   * - fs_hot
     - 0.48
     - 3.0
     - 12.1
     - 57.9
     - 7.1
   * - ff, 1.62 V, 70 C, low passives
     - 0.68
     - 5.3
     - 23.7
     - 56.1
     - 14.0
   * - ss, 0 C, low passives
     - 1.74
     - 6.0
     - 18.0
     - 48.6
     - 23.1
   * - ss, 70 C, low passives
     - 1.08
     - 6.0
     - 23.8
     - 53.1
     - 17.8
   * - ff, 0 C, high passives
     - 0.46
     - 2.8
     - 9.5
     - 58.1
     - 7.4
   * - ff, 70 C, high passives
     - 0.41
     - 2.8
     - 12.0
     - 58.6
     - 6.4
   * - sf, 0 C, high passives
     - 1.28
     - 3.3
     - 8.8
     - 51.6
     - 15.2
   * - sf, 70 C, high passives
     - 0.71
     - 3.2
     - 10.9
     - 55.9
     - 9.4

- The worst point is ss at 0 C with low passives, where the Miller capacitor is smallest: 1.74
  dB of peaking, the same as two poles with 48.6 deg, against the 2.35 dB of 45 deg. The loop
  bench's broken-loop margin of the follower there is 59.9 deg. Before the trim was centred the
  same point read 1.49 dB (50.2 deg). The cause of the rise was not isolated.
- The loop bench still breaks the loop inside the core with a Tian probe, so its phase-margin
  row (run mode) and its follower figure join the extracted leaves in the deck, without the
  macro's wiring between them. The macro's run-mode loop is seen by the step bench (settling)
  and the noise and chain benches, which all simulate the macro.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ss_hot
     - ss
     - 1.62
     - 70
     - high
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low
   * - fs_hot
     - fs
     - 1.62
     - 70
     - high

Locked corners
--------------

The rows of the specification are in the README. The table below holds figures that no row
judges but the plan sets a target for, from the plain runs of each bench at each corner in
``signoff run signoff/meason.toml`` (the chain's plain run, besides its seeds).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
     - Target
   * - Follower phase margin (deg), loop bench
     - 67.7
     - 70.0
     - 70.7
     - 60.0
     - 69.0
     - at least 48, a reserve for the macro's wiring
   * - Loop gain at DC (dB), run mode
     - 76.0
     - 73.8
     - 74.8
     - 77.6
     - 73.9
     -
   * - Electrode shift under 20 uA (mV), step bench
     - 0.28
     - 0.44
     - 0.38
     - 0.20
     - 0.47
     - under 1
   * - Slowest settling edge (us), step bench
     - 0.34
     - 3.48
     - 2.42
     - 0.31
     - 1.93
     - row: at most 10
   * - Supply current after calibration (uA), chain
     - 137.0
     - 94.4
     - 125.9
     - 214.8
     - 133.0
     - row at tt: at most 160
   * - Final trim code, chain
     - 36
     - 34
     - 37
     - 39
     - 41
     -
   * - Op-amp unity-gain frequency with 2 pF, open loop (MHz), opnoise bench
     - 15.2
     - 8.96
     - 12.7
     - 23.9
     - 14.1
     - at least 10 at ss_hot
   * - Supply rejection at 1 kHz (dB), psrr bench, mid-scale code
     - 70.2
     - 61.5
     - 65.5
     - 70.9
     - 62.8
     - stretch: at least 60
   * - Supply rejection at 1 kHz (dB), psrr bench, code 40
     - 64.6
     - 55.0
     - 60.2
     - 67.0
     - 60.8
     - stretch: at least 60

The follower's margin is lowest at ff_hot, where its crossover is highest (16.3 MHz). The chain
calibrates there: the plain run ends at code 39 with 0.079 mV of residual offset. The supply
rejection at code 40 comes from ``signoff sim signoff/meason.toml psrr --at code=24,40``; code 24
gives 65.4 to 85.8 dB. The unity-gain frequency is under the crossings' 10 MHz at ss_cold, since
the nulling resistor that the follower needs gives less lift near crossover (Design failures,
"Unity-gain frequency under the crossings' target").

The psrr row is read at the trim-search code. The bench psrr (scripts/psrr_search.py) holds
the channel in evaluate with the half unit on (bench/psrr_search.sp), bisects the code bit 5
first on the sign of out - vcm at one operating point per trial, then runs the .ac of
bench/psrr.sp in run mode at that code. With the systematic offset removed in the circuit
(Design failures, "Centred trim"), the nominal die calibrates within one step of code 32. The
table below is from ``signoff sim signoff/meason.toml offset psrr chain --corner
tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0`` on the redrawn core, with the untrimmed offset on
the extracted leaves and the codes and psrr on the extracted macro. Every search code is within
one step of its chain code. Before the change the same benches gave codes 34 to 41 and 59.35 to
67.45 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed offset (mV)
     - Search code
     - Chain code
     - Residual (mV)
     - Supply rejection at 1 kHz (dB)
   * - tt
     - -0.010
     - 32
     - 32
     - 0.010
     - 87.16
   * - ss_cold
     - 0.081
     - 32
     - 31
     - 0.093
     - 76.04
   * - ss_hot
     - -0.015
     - 32
     - 32
     - 0.016
     - 83.21
   * - ff_hot
     - -0.161
     - 33
     - 33
     - 0.042
     - 83.95
   * - fs_hot
     - -0.069
     - 32
     - 32
     - 0.070
     - 85.22

Crossings
---------

``make crossings`` runs each block's shortest bench once at seven crossings outside the locked
corners, defined in bench/crossings.toml: ff at 1.62 V and 70 C with low passives, ss with low
passives at 0 C and at 70 C (1.62 V), ff with high passives at 0 C and at 70 C (1.98 V), and sf
with high passives at 0 C and at 70 C (1.62 V). scripts/crossings_table.py judges each figure
against the specification's row or the plan's design target and writes the table below. The
chain was not run at the crossings.

- Every binding row that the crossing benches measure is met at every crossing: op-amp noise at
  most 10.57 nV/rtHz (sf, 70 C), input current noise at most 0.707 nA (ff, 1.62 V, 70 C), phase
  margin at least 75.6 deg, settling at most 3.79 us (sf, 0 C) and bias start-up at most
  12.90 us. The comparator decides both signs of +-0.3 mV at every crossing.
- The trim step is 0.2071 and 0.2003 mV at ff, 1.62 V, 70 C and ss, 70 C with low passives,
  against the 0.2 mV design target. The residual budget grows by under 4 uV.
- The follower's phase margin is 59.2 to 60.8 deg at the three crossings with low passives,
  where the Miller capacitor is smallest, and 71.5 to 72.9 deg at the others, against the 48
  deg that keeps a reserve for the macro's wiring.
- The op-amp's unity-gain frequency with 2 pF is 7.98 MHz at sf, 0 C, under the crossings' 10 MHz
  target, and 11.6 to 21.9 MHz at the others.
- Supply rejection (stretch) misses 60 dB at three crossings, down to 56.85 dB at ss, 0 C with
  low passives.

.. include:: crossings_table.rst

Mismatch
--------

``make montecarlo`` runs 100 fixed seeds of the offset bench at each corner, then 10 seeds of the
chain on another draw (``--seed 2``) at the corner with the largest trim step, which is ff_hot,
and 10 seeds of the psrr bench at ss_cold. scripts/montecarlo_table.py writes the tables below,
from the run on the redrawn core. The untrimmed offset is at the mid-scale
code. Room up and room down are the further offset, in the worst seed, that the trim range could
still take on each side.

.. include:: montecarlo_table.rst

- The untrimmed offset has a sigma of 0.32 to 0.33 mV around a mean of -0.17 to +0.07 mV. The
  trim range leaves at least 4.70 mV on each side in the worst seed, about 14 sigma.
- The ten chain seeds at ff_hot end between codes 32 and 35 with at most 0.093 mV of residual
  offset, and none ends at code 0 or 63.
- The psrr bench's seeds at ss_cold find codes 30 to 33 and read 62.55 dB or more. The psrr
  bench draws its seeds apart from the chain's, because the chain deck's input buffers take
  the first draws, so the same seed number is not the same die in the two benches.
- In the CI run's ``signoff run signoff/meason.toml`` the chain's 40 seeds at four corners end
  between codes 29 and 35.

Drift after trim
----------------

The code is set once at power-up, so the offset then follows the temperature at a fixed code.
With the systematic offset removed, ``make yield`` on the redrawn core (offset bench at 0 and
70 C, 30 seeds a corner, extracted leaves) gives a drift at the mid-scale code, where the nominal
die now trims, of -1.40 to -1.95 uV/K on average at the five corners (doc/yield_table.rst),
against -8.6 to -10.9 uV/K of
the mid-scale offset before the change (``signoff sim signoff/meason.toml offset --corner
tt,ss_hot,ff_hot --samples 0 --at temp=0,27,70`` on commit b51fa05). A channel trimmed at 27 C
and warmed to 70 C therefore moves by about 0.08 mV. A recalibration (en low, then high) trims
it again.
