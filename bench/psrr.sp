Meason psrr: supply rejection at 1 kHz, referred to the input
* The .ac of the psrr bench: scripts/psrr_search.py sets run_mode.inc's code to the one that the
* power-up search finds (bench/psrr_search.sp) before it runs this deck.
.include bench/run_mode.inc

* ELECTRODE
Rs elec randles 5k
Rct randles bath 10meg
Cdl randles bath 1n

Iin bath elec dc 0

.control
* gain from vcm, the op-amp's own input
alter Vvcm ac = 1
alter Vbath ac = 1
ac dec 10 100 10k
meas ac h_vcm find vm(out) at=1k
alter Vvcm ac = 0
alter Vbath ac = 0
alter Vdd ac = 1
ac dec 10 100 10k
meas ac h_vdd find vm(out) at=1k
let psrr_1k_db = 20 * log10(ac1.h_vcm / h_vdd)
echo "psrr_1k_db = $&psrr_1k_db"
.endc
.end
