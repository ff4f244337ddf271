* write_read bench: write and read back row 15 of array_16x2_5t
* Written by benches/write_column.py from the cycle times.
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vwe we 0 PWL(0n 0 2.375n 0 3.625n {vsup} 60.88n {vsup} 62.12n 0 111.9n 0 113.1n {vsup} 170.4n {vsup} 171.6n 0)
Vpchg_b pchg_b 0 PWL(0n 0 1.375n 0 2.625n {vsup} 60.88n {vsup} 62.12n 0 65.88n 0 67.12n {vsup} 105.9n {vsup} 107.1n 0 110.9n 0 112.1n {vsup} 170.4n {vsup} 171.6n 0 175.4n 0 176.6n {vsup} 215.4n {vsup} 216.6n 0)
Vdin0 din0 0 PWL(0n {vsup} 1.375n {vsup} 2.625n 0 61.88n 0 63.12n {vsup} 171.4n {vsup} 172.6n 0)
Vdin1 din1 0 PWL(0n 0 1.375n 0 2.625n {vsup} 61.88n {vsup} 63.12n 0 171.4n 0 172.6n {vsup})
Vrwl rwl 0 PWL(0n 0 9.375n 0 10.62n {vsup} 59.38n {vsup} 60.62n 0 65.88n 0 67.12n {vsup} 105.9n {vsup} 107.1n 0 118.9n 0 120.1n {vsup} 168.9n {vsup} 170.1n 0 175.4n 0 176.6n {vsup} 215.4n {vsup} 216.6n 0)
Vwwl wwl 0 PWL(0n 0 9.875n 0 11.12n {vsup} 59.88n {vsup} 61.12n 0 119.4n 0 120.6n {vsup} 169.4n {vsup} 170.6n 0)
Xarray bl0 bl1 blb0 blb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl pchg_b we din0 din1 vdd 0 array_16x2_5t
.nodeset
+ v(xarray.xr0c0.q)={vsup} v(xarray.xr0c0.qb)=0
+ v(xarray.xr0c1.q)=0 v(xarray.xr0c1.qb)={vsup}
+ v(xarray.xr1c0.q)={vsup} v(xarray.xr1c0.qb)=0
+ v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vsup}
+ v(xarray.xr2c0.q)={vsup} v(xarray.xr2c0.qb)=0
+ v(xarray.xr2c1.q)=0 v(xarray.xr2c1.qb)={vsup}
+ v(xarray.xr3c0.q)={vsup} v(xarray.xr3c0.qb)=0
+ v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vsup}
+ v(xarray.xr4c0.q)={vsup} v(xarray.xr4c0.qb)=0
+ v(xarray.xr4c1.q)=0 v(xarray.xr4c1.qb)={vsup}
+ v(xarray.xr5c0.q)={vsup} v(xarray.xr5c0.qb)=0
+ v(xarray.xr5c1.q)=0 v(xarray.xr5c1.qb)={vsup}
+ v(xarray.xr6c0.q)={vsup} v(xarray.xr6c0.qb)=0
+ v(xarray.xr6c1.q)=0 v(xarray.xr6c1.qb)={vsup}
+ v(xarray.xr7c0.q)={vsup} v(xarray.xr7c0.qb)=0
+ v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vsup}
+ v(xarray.xr8c0.q)={vsup} v(xarray.xr8c0.qb)=0
+ v(xarray.xr8c1.q)=0 v(xarray.xr8c1.qb)={vsup}
+ v(xarray.xr9c0.q)={vsup} v(xarray.xr9c0.qb)=0
+ v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vsup}
+ v(xarray.xr10c0.q)={vsup} v(xarray.xr10c0.qb)=0
+ v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vsup}
+ v(xarray.xr11c0.q)={vsup} v(xarray.xr11c0.qb)=0
+ v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vsup}
+ v(xarray.xr12c0.q)={vsup} v(xarray.xr12c0.qb)=0
+ v(xarray.xr12c1.q)=0 v(xarray.xr12c1.qb)={vsup}
+ v(xarray.xr13c0.q)={vsup} v(xarray.xr13c0.qb)=0
+ v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vsup}
+ v(xarray.xr14c0.q)={vsup} v(xarray.xr14c0.qb)=0
+ v(xarray.xr14c1.q)=0 v(xarray.xr14c1.qb)={vsup}
+ v(xarray.xr15c0.q)={vsup} v(xarray.xr15c0.qb)=0
+ v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vsup}
.tran 0.05n 222n 0 0.5n
.meas tran bl0_read1 find v(bl0) at=106.5n
.meas tran margin0_1 param='1000*(vsup/2 - bl0_read1)'
.meas tran bl1_read1 find v(bl1) at=106.5n
.meas tran margin1_1 param='1000*(bl1_read1 - vsup/2)'
.meas tran bl0_read2 find v(bl0) at=216n
.meas tran margin0_2 param='1000*(bl0_read2 - vsup/2)'
.meas tran bl1_read2 find v(bl1) at=216n
.meas tran margin1_2 param='1000*(vsup/2 - bl1_read2)'
.meas tran margin_mv param='min(min(margin0_1, margin1_1), min(margin0_2, margin1_2))'
.end
