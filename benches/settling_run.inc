* SETTLING RUN
save vdd outn outp botn botp cmfb sumn sump xcore.xswn.boot xcore.xswn.bottom xcore.xswp.boot xcore.xswp.bottom
tran 5n 20.3u 19u
let v_csp = v(botp) - v(sump)
let v_csn = v(botn) - v(sumn)
let v_ccp = v(outp) - v(cmfb)
let v_ccn = v(outn) - v(cmfb)
let v_cbp = v(xcore.xswp.boot) - v(xcore.xswp.bottom)
let v_cbn = v(xcore.xswn.boot) - v(xcore.xswn.bottom)
meas tran hold_csp find v_csp at=19.765u
meas tran track_csp find v_csp at=20.265u
meas tran hold_csn find v_csn at=19.765u
meas tran track_csn find v_csn at=20.265u
meas tran hold_ccp find v_ccp at=19.765u
meas tran track_ccp find v_ccp at=20.265u
meas tran hold_ccn find v_ccn at=19.765u
meas tran track_ccn find v_ccn at=20.265u
meas tran hold_cbp find v_cbp at=19.765u
meas tran track_cbp find v_cbp at=20.265u
meas tran hold_cbn find v_cbn at=19.765u
meas tran track_cbn find v_cbn at=20.265u
meas tran supply find v(vdd) at=20u
save all

alter rdc_csp = 1e8
alter rdc_csn = 1e8
alter rdc_ccp = 1e8
alter rdc_ccn = 1e8
alter rdc_cbp = 1e8
alter rdc_cbn = 1e8

* Values that outlive their plot are kept in the const plot.
setplot const
let op_failures = 0

* A DC path tied to a net that the netlist lacks makes a new floating node, and
* its capacitor voltage reads near zero. The bootstrap capacitors hold VDD in hold.
if abs(tran1.hold_cbp - tran1.supply) > 0.1 | abs(tran1.hold_cbn - tran1.supply) > 0.1
  echo "settling run: the bootstrap capacitor nets xcore.xswp.boot, xcore.xswp.bottom, xcore.xswn.boot or xcore.xswn.bottom are missing or wrong"
  let const.op_failures = op_failures + 1
end
