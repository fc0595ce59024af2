dhasar charge pump start-up and rail under switch load

.param vdd=1.2
.param vinscale=2

.include ../spice/charge_pump.spice
.include ../spice/level_shifter.spice
.include ../spice/sample_shifter.spice
.include ../spice/dac_array.spice
.include ../spice/comparator.spice

* supplies
Vpump vddp 0 {vdd}
Vcore vddc 0 {vdd}

* clock and input
Vclk clksrc 0 PULSE(0 {vdd} 10n 100p 100p 49.9n 100n)
Rclk clksrc clk 200
Vin vinsrc 0 {vinscale*vdd}
Rin vinsrc vin 5k

* phase stimulus, one conversion every 10 clocks from the first clock edge
* Delays after the clock edge: phi_s 1 ns, plate levels 4 ns, rising phi_z and phi_c 5 ns.
Vser sersrc 0 PULSE(0 {vdd} 10n 100p 100p 199.9n 1u)
Vphs phssrc 0 PULSE(0 {vdd} 111n 100p 100p 99.9n 1u)
Vphc phcsrc 0 PULSE({vdd} 0 110n 100p 100p 104.9n 1u)
Vphz phzsrc 0 PULSE(0 {vdd} 15n 100p 100p 94.9n 1u)
Vp1a p1asrc 0 {vdd}
Vp1b p1bsrc 0 PULSE({vdd} 0 214n 100p 100p 799.9n 1u)
Vp2a p2asrc 0 PULSE({vdd} 0 114n 100p 100p 899.9n 1u)
Vp2b p2bsrc 0 PULSE({vdd} 0 114n 100p 100p 99.9n 1u)
Rser sersrc phser 200
Rphs phssrc phs 200
Rphc phcsrc phc 200
Rphz phzsrc phz 200
Rp1a p1asrc p1a 200
Rp1b p1bsrc p1b 200
Rp2a p2asrc p2a 200
Rp2b p2bsrc p2b 200

* comparator switch phases: closed for most of every CLK high from the hold step on, two closings
* a conversion more than its eight bit cycles give
Vclose closesrc 0 PULSE(0 {vdd} 214n 100p 100p 45.9n 100n)
Vopen opensrc 0 PULSE({vdd} 0 214n 100p 100p 45.9n 100n)
Rclose closesrc close 200
Ropen opensrc open 200

* device under test
Xpump clk vdd2x vddp 0 charge_pump
Xls_s phs phs_h phsb_h vddp vdd2x 0 sample_shifter
Xls_c phc phc_h phcb_h vddp vdd2x 0 level_shifter
Xls_ser phser phser_h phserb_h vddp vdd2x 0 level_shifter

* switch load
Xdac vin t1 t2 phz phc phs_h phsb_h phc_h phser_h phserb_h
+ p1a p1a p1a p1a p1b p1b p1b p1b p1b p1b p1b p1b
+ p2a p2a p2a p2a p2b p2b p2b p2b p2b p2b p2b p2b
+ vddc vdd2x 0 dac_array

* comparator inputs, its isolation-switch shifter on the rail with the two switch gates, and the
* unused shifter output
Xcmp1 t1 0 cparasitic c=10f
Xcmp2 t2 0 cparasitic c=10f
Xcsh swg swgb open close vdd2x 0 comparator_shifter
Xswp t2 swg gp 0 sg13_hv_nmos w=0.4u l=0.45u
Xswn t1 swg gn 0 sg13_hv_nmos w=0.4u l=0.45u
Xclp gp 0 cap_cmim w=6u l=6u
Xcln gn 0 cap_cmim w=6u l=6u
Xphcb phcb_h 0 cparasitic c=2f

* rail starts empty
* Every capacitor starts empty (uic) because the DC operating point of the idle pump does not
* converge at slow_cold and would otherwise fall back to a transient one.
.ic v(vdd2x)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd2x) v(vddp) i(Vpump) i(Vin)

* run and measure each input level
* VIN at 0 is left out, because in the CI run of commit 813e1af it set none of the three
* figures at any corner (the rail and the dip were lowest at 2 VDD, the start-up longest at VDD).
foreach scale 1 2
  alterparam vinscale = $scale
  reset
  tran 0.2n 8.01u 0 2n uic
  echo VIN at $scale x VDD

  meas tran vddv avg v(vddp) from=1u to=2u
  let threshold = 1.9 * vddv

  * rail over the conversions that follow the controller wait of 50 clocks
  meas tran railmin min v(vdd2x) from=5.01u to=8.01u
  let rail_ratio = railmin / vddv
  echo "rail_ratio = $&rail_ratio"

  * start-up: last upward crossing, void when the run ends below the threshold
  meas tran tup when v(vdd2x)=$&threshold rise=last
  meas tran railend find v(vdd2x) at=8u
  if railend < threshold
    let startup_us = 8.01
  else
    let startup_us = (tup - 10n) / 1u
  end
  echo "startup_us = $&startup_us"

  * deepest dip after each switching edge (clocks 0, 1 and 2 of a conversion)
  let dip = 0
  let conversion = 5
  while conversion < 8
    foreach offset 10n 110n 210n
      let edge = conversion * 1u + $offset
      let before = edge - 1n
      let after = edge + 60n
      meas tran vpre find v(vdd2x) at=$&before
      meas tran vlow min v(vdd2x) from=$&edge to=$&after
      if vpre - vlow > dip
        let dip = vpre - vlow
      end
    end
    let conversion = conversion + 1
  end
  let dip_mv = dip * 1000
  echo "dip_mv = $&dip_mv"

  * review figures
  meas tran iin avg i(Vin) from=5.01u to=8.01u
  let vin_current_ua = -iin / 1u
  echo "vin_current_ua = $&vin_current_ua"
  meas tran iinstart avg i(Vin) from=10n to=5.01u
  let vin_startup_ua = -iinstart / 1u
  echo "vin_startup_ua = $&vin_startup_ua"
  meas tran ipump avg i(Vpump) from=5.01u to=8.01u
  let pump_power_uw = -ipump * vddv / 1u
  echo "pump_power_uw = $&pump_power_uw"
end
.endc

.end
