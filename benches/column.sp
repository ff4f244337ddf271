* column bench: bit-line development on array_16x2_5t
* Written by benches/column.py. Copy swing reads a 0 from the row farthest
* from the periphery, copy droop reads a 1 there. The array's precharge
* row holds BL at VDD until PCHG_B rises with RWL.
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vrwl rwl 0 PWL(0 0 1.0n 0 1.1n {vsup})
Vpchg pchg_b 0 PWL(0 0 1.0n 0 1.1n {vsup})
Xswing blswing0 blswing1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchg_b 0 0 0 vdd 0 array_16x2_5t
Xdroop bldroop0 bldroop1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchg_b 0 0 0 vdd 0 array_16x2_5t
.nodeset
+ v(xswing.xr0c0.q)={vsup} v(xswing.xr0c0.qb)=0
+ v(xswing.xr0c1.q)={vsup} v(xswing.xr0c1.qb)=0
+ v(xswing.xr1c0.q)={vsup} v(xswing.xr1c0.qb)=0
+ v(xswing.xr1c1.q)={vsup} v(xswing.xr1c1.qb)=0
+ v(xswing.xr2c0.q)={vsup} v(xswing.xr2c0.qb)=0
+ v(xswing.xr2c1.q)={vsup} v(xswing.xr2c1.qb)=0
+ v(xswing.xr3c0.q)={vsup} v(xswing.xr3c0.qb)=0
+ v(xswing.xr3c1.q)={vsup} v(xswing.xr3c1.qb)=0
+ v(xswing.xr4c0.q)={vsup} v(xswing.xr4c0.qb)=0
+ v(xswing.xr4c1.q)={vsup} v(xswing.xr4c1.qb)=0
+ v(xswing.xr5c0.q)={vsup} v(xswing.xr5c0.qb)=0
+ v(xswing.xr5c1.q)={vsup} v(xswing.xr5c1.qb)=0
+ v(xswing.xr6c0.q)={vsup} v(xswing.xr6c0.qb)=0
+ v(xswing.xr6c1.q)={vsup} v(xswing.xr6c1.qb)=0
+ v(xswing.xr7c0.q)={vsup} v(xswing.xr7c0.qb)=0
+ v(xswing.xr7c1.q)={vsup} v(xswing.xr7c1.qb)=0
+ v(xswing.xr8c0.q)={vsup} v(xswing.xr8c0.qb)=0
+ v(xswing.xr8c1.q)={vsup} v(xswing.xr8c1.qb)=0
+ v(xswing.xr9c0.q)={vsup} v(xswing.xr9c0.qb)=0
+ v(xswing.xr9c1.q)={vsup} v(xswing.xr9c1.qb)=0
+ v(xswing.xr10c0.q)={vsup} v(xswing.xr10c0.qb)=0
+ v(xswing.xr10c1.q)={vsup} v(xswing.xr10c1.qb)=0
+ v(xswing.xr11c0.q)={vsup} v(xswing.xr11c0.qb)=0
+ v(xswing.xr11c1.q)={vsup} v(xswing.xr11c1.qb)=0
+ v(xswing.xr12c0.q)={vsup} v(xswing.xr12c0.qb)=0
+ v(xswing.xr12c1.q)={vsup} v(xswing.xr12c1.qb)=0
+ v(xswing.xr13c0.q)={vsup} v(xswing.xr13c0.qb)=0
+ v(xswing.xr13c1.q)={vsup} v(xswing.xr13c1.qb)=0
+ v(xswing.xr14c0.q)={vsup} v(xswing.xr14c0.qb)=0
+ v(xswing.xr14c1.q)={vsup} v(xswing.xr14c1.qb)=0
+ v(xswing.xr15c0.q)=0 v(xswing.xr15c0.qb)={vsup}
+ v(xswing.xr15c1.q)={vsup} v(xswing.xr15c1.qb)=0
+ v(xdroop.xr0c0.q)=0 v(xdroop.xr0c0.qb)={vsup}
+ v(xdroop.xr0c1.q)={vsup} v(xdroop.xr0c1.qb)=0
+ v(xdroop.xr1c0.q)=0 v(xdroop.xr1c0.qb)={vsup}
+ v(xdroop.xr1c1.q)={vsup} v(xdroop.xr1c1.qb)=0
+ v(xdroop.xr2c0.q)=0 v(xdroop.xr2c0.qb)={vsup}
+ v(xdroop.xr2c1.q)={vsup} v(xdroop.xr2c1.qb)=0
+ v(xdroop.xr3c0.q)=0 v(xdroop.xr3c0.qb)={vsup}
+ v(xdroop.xr3c1.q)={vsup} v(xdroop.xr3c1.qb)=0
+ v(xdroop.xr4c0.q)=0 v(xdroop.xr4c0.qb)={vsup}
+ v(xdroop.xr4c1.q)={vsup} v(xdroop.xr4c1.qb)=0
+ v(xdroop.xr5c0.q)=0 v(xdroop.xr5c0.qb)={vsup}
+ v(xdroop.xr5c1.q)={vsup} v(xdroop.xr5c1.qb)=0
+ v(xdroop.xr6c0.q)=0 v(xdroop.xr6c0.qb)={vsup}
+ v(xdroop.xr6c1.q)={vsup} v(xdroop.xr6c1.qb)=0
+ v(xdroop.xr7c0.q)=0 v(xdroop.xr7c0.qb)={vsup}
+ v(xdroop.xr7c1.q)={vsup} v(xdroop.xr7c1.qb)=0
+ v(xdroop.xr8c0.q)=0 v(xdroop.xr8c0.qb)={vsup}
+ v(xdroop.xr8c1.q)={vsup} v(xdroop.xr8c1.qb)=0
+ v(xdroop.xr9c0.q)=0 v(xdroop.xr9c0.qb)={vsup}
+ v(xdroop.xr9c1.q)={vsup} v(xdroop.xr9c1.qb)=0
+ v(xdroop.xr10c0.q)=0 v(xdroop.xr10c0.qb)={vsup}
+ v(xdroop.xr10c1.q)={vsup} v(xdroop.xr10c1.qb)=0
+ v(xdroop.xr11c0.q)=0 v(xdroop.xr11c0.qb)={vsup}
+ v(xdroop.xr11c1.q)={vsup} v(xdroop.xr11c1.qb)=0
+ v(xdroop.xr12c0.q)=0 v(xdroop.xr12c0.qb)={vsup}
+ v(xdroop.xr12c1.q)={vsup} v(xdroop.xr12c1.qb)=0
+ v(xdroop.xr13c0.q)=0 v(xdroop.xr13c0.qb)={vsup}
+ v(xdroop.xr13c1.q)={vsup} v(xdroop.xr13c1.qb)=0
+ v(xdroop.xr14c0.q)=0 v(xdroop.xr14c0.qb)={vsup}
+ v(xdroop.xr14c1.q)={vsup} v(xdroop.xr14c1.qb)=0
+ v(xdroop.xr15c0.q)={vsup} v(xdroop.xr15c0.qb)=0
+ v(xdroop.xr15c1.q)={vsup} v(xdroop.xr15c1.qb)=0
.tran 0.05n 23.05n 0 0.2n
.meas tran bl_swing_end find v(blswing0) at=21.05n
.meas tran bl_droop_end find v(bldroop0) at=21.05n
.meas tran bl_swing_mv param='1000*(vsup - bl_swing_end)'
.meas tran bl_droop1_mv param='1000*(vsup - bl_droop_end)'
.end
