Corners and mismatch
====================

The channel is signed off at five corners, each with vcm at half the supply. The whole analog
channel is drawn as one macro (meason_channel), and every deck that instantiates it simulates the
macro's flat extraction, capacitance only, with its own wiring between the leaves and the kit
cells. The section "The macro" below comes from that extraction. The tables of the locked
corners, the crossings and the mismatch runs further down come from commit b51fa05, before the
macro was drawn, when the leaves were extracted one by one and the routes between them were
estimated wire loads. They were not rerun on the macro, unless marked.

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
on the extracted macro of commit a193b4c.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Peaking (dB)
     - Peak at (MHz)
     - Closed-loop bandwidth (MHz)
     - Equivalent margin (deg)
     - Step overshoot (%)
   * - tt
     - 0.49
     - 4.2
     - 15.0
     - 57.9
     - 8.6
   * - ss_cold
     - 0.77
     - 3.5
     - 9.8
     - 55.4
     - 11.5
   * - ss_hot
     - 0.51
     - 3.3
     - 12.4
     - 57.6
     - 8.0
   * - ff_hot
     - 0.48
     - 5.6
     - 27.6
     - 57.9
     - 10.6
   * - fs_hot
     - 0.39
     - 3.2
     - 13.1
     - 58.9
     - 6.7
   * - ff, 1.62 V, 70 C, low passives
     - 0.60
     - 5.6
     - 25.3
     - 56.8
     - 12.6
   * - ss, 0 C, low passives
     - 1.49
     - 6.3
     - 18.8
     - 50.2
     - 20.9
   * - ss, 70 C, low passives
     - 0.93
     - 6.3
     - 25.5
     - 54.1
     - 15.7
   * - ff, 0 C, high passives
     - 0.35
     - 3.2
     - 10.6
     - 59.3
     - 6.7
   * - ff, 70 C, high passives
     - 0.32
     - 3.2
     - 13.5
     - 59.6
     - 5.8
   * - sf, 0 C, high passives
     - 1.05
     - 3.5
     - 9.3
     - 53.3
     - 14.2
   * - sf, 70 C, high passives
     - 0.58
     - 3.3
     - 11.7
     - 57.0
     - 8.8

- The worst point is ss at 0 C with low passives, where the Miller capacitor is smallest: 1.49
  dB of peaking, the same as two poles with 50.2 deg, against the 2.35 dB of 45 deg.
- On the separate extracted leaves with estimated wire loads (commit 2f2838b), the same bench
  read 1.47 dB there and
  0.76 dB at ss_cold, so the macro's wiring adds about 0.01 dB.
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

The psrr row is now read at the trim-search code. The bench psrr (scripts/psrr_search.py) holds
the channel in evaluate with the half unit on (bench/psrr_search.sp), bisects the code bit 5
first on the sign of out - vcm at one operating point per trial, then runs the .ac of
bench/psrr.sp in run mode at that code. The table below is from ``signoff sim
signoff/meason.toml psrr --corner tt`` and ``--corner ss_cold,ss_hot,ff_hot,fs_hot -j 2`` on
the commit that adds this bench (after 03d7006), simulated from the extracted macro. The chain
codes are those of the plain chain runs in the table above; ``signoff sim signoff/meason.toml
chain --corner tt`` on the same revision gives the same code at tt. Every search code equals its
chain code. ss_cold misses the stretch row's 60 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search code
     - Chain code
     - Supply rejection at 1 kHz (dB)
   * - tt
     - 36
     - 36
     - 66.96
   * - ss_cold
     - 34
     - 34
     - 59.35
   * - ss_hot
     - 37
     - 37
     - 61.80
   * - ff_hot
     - 39
     - 39
     - 67.45
   * - fs_hot
     - 41
     - 41
     - 60.60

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
chain on another draw (``--seed 2``) at the corner with the largest trim step, which is ff_hot.
scripts/montecarlo_table.py writes the tables below. The untrimmed offset is at the mid-scale
code. Room up and room down are the further offset, in the worst seed, that the trim range could
still take on each side.

.. include:: montecarlo_table.rst

- The untrimmed offset has a sigma of 0.31 to 0.34 mV and a systematic part from -1.72 mV
  (fs_hot) to -0.35 mV (ss_cold) (plain runs of the offset bench). The trim range leaves at
  least 3.12 mV on each side in the worst seed, about 9 sigma.
- The ten chain seeds at ff_hot end between codes 38 and 40 with at most 0.125 mV of residual
  offset, and none ends at code 0 or 63.
- In ``signoff run signoff/meason.toml`` the chain's 40 seeds at four corners end between codes
  31 and 43, which is why the supply rejection is also given at code 40.

Drift after trim
----------------

The code is set once at power-up, so the offset then follows the temperature at a fixed code.
``signoff sim signoff/meason.toml offset --corner tt,ss_hot,ff_hot --samples 0 --at temp=0,27,70``
gives the slope of the mid-scale offset from 0 to 70 C: -9.1 uV/K at tt, -8.6 uV/K at ss and
-10.9 uV/K at ff. From 27 to 70 C the mid-scale offset moves by 0.41 mV at tt, 0.37 mV at ss
and 0.50 mV at ff, so a channel trimmed at 27 C and warmed to 70 C can reach about 0.62 mV with
the worst residual of 0.13 mV (make montecarlo at ff_hot), over the 0.6 mV that the
specification holds after calibration. A recalibration (en low, then high) trims it again.
With the wells on vdd the slope was -7.1 to -7.8 uV/K. ``make yield``, which
gives the drift at the trimmed code, was not rerun on this revision.
