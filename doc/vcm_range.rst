The chain bench (bench/chain.sp) was run on the flat extraction of the macro (capacitance
only) of commit 8d8173e at ss_hot and fs_hot, with vcm at 0.75, 0.78, 0.81, 0.84, 0.87 and
1.05 V. These are plain runs with no mismatch seeds, from ``signoff sim signoff/meason.toml chain
--corner ss_hot,fs_hot --samples 0 --at vcm=0.75,0.78,0.81,0.84,0.87,1.05 -j 3``. Out's lowest
level is read in the +20 uA phase and its highest in the -20 uA phase, and a phase counts as
clipped when out flattens short of vcm minus or plus 20 uA times Zt (Zt of the same corner at
0.81 V) while elec leaves vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Code
     - zt_kohm
     - zt_low_kohm
     - Lowest out (V)
     - Highest out (V)
     - Phases
   * - ss_hot
     - 0.75
     - 37
     - 28.890
     - 28.886
     - 0.168
     - 1.335
     - whole
   * - ss_hot
     - 0.78
     - 37
     - 28.919
     - 28.916
     - 0.198
     - 1.366
     - whole
   * - ss_hot
     - 0.81
     - 37
     - 28.954
     - 28.951
     - 0.227
     - 1.397
     - whole
   * - ss_hot
     - 0.84
     - 37
     - 28.991
     - 28.989
     - 0.256
     - 1.428
     - whole
   * - ss_hot
     - 0.87
     - 37
     - 29.025
     - 29.024
     - 0.285
     - 1.458
     - whole
   * - ss_hot
     - 1.05
     - 34
     - 27.563
     - 26.120
     - 0.461
     - 1.574
     - -20 uA phase clipped
   * - fs_hot
     - 0.75
     - 47
     - 29.065
     - 29.060
     - 0.165
     - 1.339
     - whole
   * - fs_hot
     - 0.78
     - 43
     - 29.077
     - 29.061
     - 0.195
     - 1.369
     - whole
   * - fs_hot
     - 0.81
     - 41
     - 29.079
     - 29.040
     - 0.224
     - 1.398
     - whole
   * - fs_hot
     - 0.84
     - 40
     - 29.059
     - 28.978
     - 0.254
     - 1.426
     - whole
   * - fs_hot
     - 0.87
     - 39
     - 29.002
     - 28.844
     - 0.283
     - 1.453
     - whole
   * - fs_hot
     - 1.05
     - 37
     - 27.386
     - 25.629
     - 0.463
     - 1.563
     - -20 uA phase clipped

In the whole phases the plateau stays within 4.6 mV of that level and elec within 0.6 mV of vcm.
In the clipped phases out stops 57 mV (ss_hot) and 69 mV (fs_hot) short, and elec moves 31 mV
and 3.3 mV from vcm.

Both phases stay whole at both corners for vcm from 0.75 V to 0.87 V, every point run below
1.05 V. At 1.05 V the -20 uA phase clips at both corners.
