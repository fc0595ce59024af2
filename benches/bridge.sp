dhasar bridge ratio of both hybrid DACs

.param vdd=1.2

* supplies and phases
* The reference gates stay closed and the sample gates and series switch open, so every plate
* follows its drive through the plate inverter.
Vdd vdd 0 {vdd}
Vdd2x vdd2x 0 {2*vdd}
Vin vinsrc 0 {vdd}
Rin vinsrc vin 5k
Vphz phzsrc 0 PWL(0 {vdd} 50n {vdd} 50.2n 0)
Rphz phzsrc phz 200
Rphc vdd phc 200
Rphs 0 phs_h 200
Rphsb vdd2x phsb_h 200
Rphch vdd2x phc_h 200
Rphser 0 phser_h 200
Rphserb vdd2x phserb_h 200

* plate drives, a drive of 0 puts its plate at VDD
* a1 (bit 5) rises at 100 ns, the whole sub-DAC (bits 4 to 0) at 200 ns, the rest stays at VSS.
Vhold hold 0 {vdd}
Va1 a1src 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
Vsub subsrc 0 PWL(0 {vdd} 200n {vdd} 200.2n 0)
Ra1 a1src a1 200
Rsub subsrc sub 200

Xdut vin t1 t2 phz phc phs_h phsb_h phc_h phser_h phserb_h
+ hold hold hold hold hold hold a1 sub sub sub sub sub
+ hold hold hold hold hold hold a1 sub sub sub sub sub
+ vdd vdd2x 0 dac_array

.control
set num_threads=1
save v(t1) v(t2)
tran 0.1n 300n

* steps of each top plate, settled before the next edge
meas tran t1_zero find v(t1) at=95n
meas tran t1_a1 find v(t1) at=195n
meas tran t1_sub find v(t1) at=295n
meas tran t2_zero find v(t2) at=95n
meas tran t2_a1 find v(t2) at=195n
meas tran t2_sub find v(t2) at=295n
let ratio_dac1 = (t1_sub - t1_a1) / (t1_a1 - t1_zero)
let ratio_dac2 = (t2_sub - t2_a1) / (t2_a1 - t2_zero)
let step_a1_mv = (t1_a1 - t1_zero) * 1000
echo "step_a1_mv = $&step_a1_mv"
echo "ratio_dac1 = $&ratio_dac1"
echo "ratio_dac2 = $&ratio_dac2"

* weight error in LSB, worse DAC
let error1 = abs(16 * (ratio_dac1 - 1))
let error2 = abs(16 * (ratio_dac2 - 1))
let bridge_error_lsb = error1
if error2 > error1
  let bridge_error_lsb = error2
end
echo "bridge_error_lsb = $&bridge_error_lsb"
.endc

.end
