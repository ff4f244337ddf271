* driver bench: the blb_driver row of array_16x2_5t
* Written by benches/write_column.py from the cycle times.
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vwe we 0 PWL(0n 0 2.375n 0 3.625n {vsup} 60.88n {vsup} 62.12n 0 70.88n 0 72.12n {vsup} 129.4n {vsup} 130.6n 0 139.4n 0 140.6n {vsup} 197.9n {vsup} 199.1n 0)
Vpchg_b pchg_b 0 PWL(0n 0 1.375n 0 2.625n {vsup} 60.88n {vsup} 62.12n 0 69.88n 0 71.12n {vsup} 129.4n {vsup} 130.6n 0 138.4n 0 139.6n {vsup} 197.9n {vsup} 199.1n 0)
Vdin0 din0 0 PWL(0n 0)
Vdin1 din1 0 PWL(0n {vsup})
Vrwl rwl 0 PWL(0n 0 9.375n 0 10.62n {vsup} 59.38n {vsup} 60.62n 0 77.88n 0 79.12n {vsup} 127.9n {vsup} 129.1n 0 146.4n 0 147.6n {vsup} 196.4n {vsup} 197.6n 0)
Vwwl wwl 0 PWL(0n 0 9.875n 0 11.12n {vsup} 59.88n {vsup} 61.12n 0 78.38n 0 79.62n {vsup} 128.4n {vsup} 129.6n 0 146.9n 0 148.1n {vsup} 196.9n {vsup} 198.1n 0)
Xarray bl0 bl1 blb0 blb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl 0 pchg_b we din0 din1 vdd 0 array_16x2_5t
.nodeset
+ v(xarray.xr0c0.q)={vsup} v(xarray.xr0c0.qb)=0
+ v(xarray.xr0c1.q)={vsup} v(xarray.xr0c1.qb)=0
+ v(xarray.xr1c0.q)={vsup} v(xarray.xr1c0.qb)=0
+ v(xarray.xr1c1.q)={vsup} v(xarray.xr1c1.qb)=0
+ v(xarray.xr2c0.q)={vsup} v(xarray.xr2c0.qb)=0
+ v(xarray.xr2c1.q)={vsup} v(xarray.xr2c1.qb)=0
+ v(xarray.xr3c0.q)={vsup} v(xarray.xr3c0.qb)=0
+ v(xarray.xr3c1.q)={vsup} v(xarray.xr3c1.qb)=0
+ v(xarray.xr4c0.q)={vsup} v(xarray.xr4c0.qb)=0
+ v(xarray.xr4c1.q)={vsup} v(xarray.xr4c1.qb)=0
+ v(xarray.xr5c0.q)={vsup} v(xarray.xr5c0.qb)=0
+ v(xarray.xr5c1.q)={vsup} v(xarray.xr5c1.qb)=0
+ v(xarray.xr6c0.q)={vsup} v(xarray.xr6c0.qb)=0
+ v(xarray.xr6c1.q)={vsup} v(xarray.xr6c1.qb)=0
+ v(xarray.xr7c0.q)={vsup} v(xarray.xr7c0.qb)=0
+ v(xarray.xr7c1.q)={vsup} v(xarray.xr7c1.qb)=0
+ v(xarray.xr8c0.q)={vsup} v(xarray.xr8c0.qb)=0
+ v(xarray.xr8c1.q)={vsup} v(xarray.xr8c1.qb)=0
+ v(xarray.xr9c0.q)={vsup} v(xarray.xr9c0.qb)=0
+ v(xarray.xr9c1.q)={vsup} v(xarray.xr9c1.qb)=0
+ v(xarray.xr10c0.q)={vsup} v(xarray.xr10c0.qb)=0
+ v(xarray.xr10c1.q)={vsup} v(xarray.xr10c1.qb)=0
+ v(xarray.xr11c0.q)={vsup} v(xarray.xr11c0.qb)=0
+ v(xarray.xr11c1.q)={vsup} v(xarray.xr11c1.qb)=0
+ v(xarray.xr12c0.q)={vsup} v(xarray.xr12c0.qb)=0
+ v(xarray.xr12c1.q)={vsup} v(xarray.xr12c1.qb)=0
+ v(xarray.xr13c0.q)={vsup} v(xarray.xr13c0.qb)=0
+ v(xarray.xr13c1.q)={vsup} v(xarray.xr13c1.qb)=0
+ v(xarray.xr14c0.q)={vsup} v(xarray.xr14c0.qb)=0
+ v(xarray.xr14c1.q)={vsup} v(xarray.xr14c1.qb)=0
+ v(xarray.xr15c0.q)={vsup} v(xarray.xr15c0.qb)=0
+ v(xarray.xr15c1.q)={vsup} v(xarray.xr15c1.qb)=0
.tran 0.05n 210.5n 0 0.5n
.meas tran blb_up when v(blb0)=vsup/10 rise=3
.meas tran blb_down when v(blb0)=vsup/10 fall=3
.meas tran blb_high_fraction param='(blb_down - blb_up)/68.5n'
.meas tran blb_rise trig v(we) val='vsup/2' rise=3 targ v(blb0) val='0.9*vsup' rise=3
.meas tran blb_rise_ns param='1e9*blb_rise'
.meas tran bl_fall trig v(we) val='vsup/2' rise=3 targ v(bl0) val='0.1*vsup' fall=3
.meas tran bl_fall_ns param='1e9*bl_fall'
.meas tran blb_fall trig v(we) val='vsup/2' fall=3 targ v(blb0) val='0.1*vsup' fall=3
.meas tran blb_fall_ns param='1e9*blb_fall'
.meas tran bl_write1_low min v(bl1) from=147n to=198.5n
.meas tran bl_write1_mv param='1000*bl_write1_low'
.meas tran blb_hold find v(blb0) at=1n
.meas tran blb_hold_mv param='1000*blb_hold'
.end
