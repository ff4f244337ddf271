* write 0 over 1: 16 operations on array_8x8_5t
* Written by benches/pattern_deck.py from the operation list of
* purl_tiles.benches.pattern and the cycle times.
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vpchg_b pchg_b 0 PWL(0n 0 1.375n 0 2.625n {vsup} 60.875n {vsup} 62.125n 0 65.875n 0
+ 67.125n {vsup} 105.875n {vsup} 107.125n 0 110.875n 0 112.125n {vsup} 170.375n {vsup}
+ 171.625n 0 175.375n 0 176.625n {vsup} 215.375n {vsup} 216.625n 0 220.375n 0
+ 221.625n {vsup} 279.875n {vsup} 281.125n 0 284.875n 0 286.125n {vsup} 324.875n {vsup}
+ 326.125n 0 329.875n 0 331.125n {vsup} 389.375n {vsup} 390.625n 0 394.375n 0
+ 395.625n {vsup} 434.375n {vsup} 435.625n 0 439.375n 0 440.625n {vsup} 498.875n {vsup}
+ 500.125n 0 503.875n 0 505.125n {vsup} 543.875n {vsup} 545.125n 0 548.875n 0
+ 550.125n {vsup} 608.375n {vsup} 609.625n 0 613.375n 0 614.625n {vsup} 653.375n {vsup}
+ 654.625n 0 658.375n 0 659.625n {vsup} 717.875n {vsup} 719.125n 0 722.875n 0
+ 724.125n {vsup} 762.875n {vsup} 764.125n 0 767.875n 0 769.125n {vsup} 827.375n {vsup}
+ 828.625n 0 832.375n 0 833.625n {vsup} 872.375n {vsup} 873.625n 0)
Vwe we 0 PWL(0n 0 2.375n 0 3.625n {vsup} 60.875n {vsup} 62.125n 0 111.875n 0
+ 113.125n {vsup} 170.375n {vsup} 171.625n 0 221.375n 0 222.625n {vsup} 279.875n {vsup}
+ 281.125n 0 330.875n 0 332.125n {vsup} 389.375n {vsup} 390.625n 0 440.375n 0
+ 441.625n {vsup} 498.875n {vsup} 500.125n 0 549.875n 0 551.125n {vsup} 608.375n {vsup}
+ 609.625n 0 659.375n 0 660.625n {vsup} 717.875n {vsup} 719.125n 0 768.875n 0
+ 770.125n {vsup} 827.375n {vsup} 828.625n 0)
Vdin0 din0 0 PWL(0n 0)
Vdin1 din1 0 PWL(0n 0)
Vdin2 din2 0 PWL(0n 0)
Vdin3 din3 0 PWL(0n 0)
Vdin4 din4 0 PWL(0n 0)
Vdin5 din5 0 PWL(0n 0)
Vdin6 din6 0 PWL(0n 0)
Vdin7 din7 0 PWL(0n 0)
Vrwl0 rwl0 0 PWL(0n 0 9.375n 0 10.625n {vsup} 59.375n {vsup} 60.625n 0 65.875n 0
+ 67.125n {vsup} 105.875n {vsup} 107.125n 0)
Vwwl0 wwl0 0 PWL(0n 0 9.875n 0 11.125n {vsup} 59.875n {vsup} 61.125n 0)
Vrwl1 rwl1 0 PWL(0n 0 118.875n 0 120.125n {vsup} 168.875n {vsup} 170.125n 0 175.375n 0
+ 176.625n {vsup} 215.375n {vsup} 216.625n 0)
Vwwl1 wwl1 0 PWL(0n 0 119.375n 0 120.625n {vsup} 169.375n {vsup} 170.625n 0)
Vrwl2 rwl2 0 PWL(0n 0 228.375n 0 229.625n {vsup} 278.375n {vsup} 279.625n 0 284.875n 0
+ 286.125n {vsup} 324.875n {vsup} 326.125n 0)
Vwwl2 wwl2 0 PWL(0n 0 228.875n 0 230.125n {vsup} 278.875n {vsup} 280.125n 0)
Vrwl3 rwl3 0 PWL(0n 0 337.875n 0 339.125n {vsup} 387.875n {vsup} 389.125n 0 394.375n 0
+ 395.625n {vsup} 434.375n {vsup} 435.625n 0)
Vwwl3 wwl3 0 PWL(0n 0 338.375n 0 339.625n {vsup} 388.375n {vsup} 389.625n 0)
Vrwl4 rwl4 0 PWL(0n 0 447.375n 0 448.625n {vsup} 497.375n {vsup} 498.625n 0 503.875n 0
+ 505.125n {vsup} 543.875n {vsup} 545.125n 0)
Vwwl4 wwl4 0 PWL(0n 0 447.875n 0 449.125n {vsup} 497.875n {vsup} 499.125n 0)
Vrwl5 rwl5 0 PWL(0n 0 556.875n 0 558.125n {vsup} 606.875n {vsup} 608.125n 0 613.375n 0
+ 614.625n {vsup} 653.375n {vsup} 654.625n 0)
Vwwl5 wwl5 0 PWL(0n 0 557.375n 0 558.625n {vsup} 607.375n {vsup} 608.625n 0)
Vrwl6 rwl6 0 PWL(0n 0 666.375n 0 667.625n {vsup} 716.375n {vsup} 717.625n 0 722.875n 0
+ 724.125n {vsup} 762.875n {vsup} 764.125n 0)
Vwwl6 wwl6 0 PWL(0n 0 666.875n 0 668.125n {vsup} 716.875n {vsup} 718.125n 0)
Vrwl7 rwl7 0 PWL(0n 0 775.875n 0 777.125n {vsup} 825.875n {vsup} 827.125n 0 832.375n 0
+ 833.625n {vsup} 872.375n {vsup} 873.625n 0)
Vwwl7 wwl7 0 PWL(0n 0 776.375n 0 777.625n {vsup} 826.375n {vsup} 827.625n 0)
Xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 pchg_b we din0 din1 din2 din3 din4 din5 din6 din7 vdd 0 array_8x8_5t
.nodeset
+ v(xarray.xr0c0.q)={vsup} v(xarray.xr0c0.qb)=0
+ v(xarray.xr0c1.q)={vsup} v(xarray.xr0c1.qb)=0
+ v(xarray.xr0c2.q)={vsup} v(xarray.xr0c2.qb)=0
+ v(xarray.xr0c3.q)={vsup} v(xarray.xr0c3.qb)=0
+ v(xarray.xr0c4.q)={vsup} v(xarray.xr0c4.qb)=0
+ v(xarray.xr0c5.q)={vsup} v(xarray.xr0c5.qb)=0
+ v(xarray.xr0c6.q)={vsup} v(xarray.xr0c6.qb)=0
+ v(xarray.xr0c7.q)={vsup} v(xarray.xr0c7.qb)=0
+ v(xarray.xr1c0.q)={vsup} v(xarray.xr1c0.qb)=0
+ v(xarray.xr1c1.q)={vsup} v(xarray.xr1c1.qb)=0
+ v(xarray.xr1c2.q)={vsup} v(xarray.xr1c2.qb)=0
+ v(xarray.xr1c3.q)={vsup} v(xarray.xr1c3.qb)=0
+ v(xarray.xr1c4.q)={vsup} v(xarray.xr1c4.qb)=0
+ v(xarray.xr1c5.q)={vsup} v(xarray.xr1c5.qb)=0
+ v(xarray.xr1c6.q)={vsup} v(xarray.xr1c6.qb)=0
+ v(xarray.xr1c7.q)={vsup} v(xarray.xr1c7.qb)=0
+ v(xarray.xr2c0.q)={vsup} v(xarray.xr2c0.qb)=0
+ v(xarray.xr2c1.q)={vsup} v(xarray.xr2c1.qb)=0
+ v(xarray.xr2c2.q)={vsup} v(xarray.xr2c2.qb)=0
+ v(xarray.xr2c3.q)={vsup} v(xarray.xr2c3.qb)=0
+ v(xarray.xr2c4.q)={vsup} v(xarray.xr2c4.qb)=0
+ v(xarray.xr2c5.q)={vsup} v(xarray.xr2c5.qb)=0
+ v(xarray.xr2c6.q)={vsup} v(xarray.xr2c6.qb)=0
+ v(xarray.xr2c7.q)={vsup} v(xarray.xr2c7.qb)=0
+ v(xarray.xr3c0.q)={vsup} v(xarray.xr3c0.qb)=0
+ v(xarray.xr3c1.q)={vsup} v(xarray.xr3c1.qb)=0
+ v(xarray.xr3c2.q)={vsup} v(xarray.xr3c2.qb)=0
+ v(xarray.xr3c3.q)={vsup} v(xarray.xr3c3.qb)=0
+ v(xarray.xr3c4.q)={vsup} v(xarray.xr3c4.qb)=0
+ v(xarray.xr3c5.q)={vsup} v(xarray.xr3c5.qb)=0
+ v(xarray.xr3c6.q)={vsup} v(xarray.xr3c6.qb)=0
+ v(xarray.xr3c7.q)={vsup} v(xarray.xr3c7.qb)=0
+ v(xarray.xr4c0.q)={vsup} v(xarray.xr4c0.qb)=0
+ v(xarray.xr4c1.q)={vsup} v(xarray.xr4c1.qb)=0
+ v(xarray.xr4c2.q)={vsup} v(xarray.xr4c2.qb)=0
+ v(xarray.xr4c3.q)={vsup} v(xarray.xr4c3.qb)=0
+ v(xarray.xr4c4.q)={vsup} v(xarray.xr4c4.qb)=0
+ v(xarray.xr4c5.q)={vsup} v(xarray.xr4c5.qb)=0
+ v(xarray.xr4c6.q)={vsup} v(xarray.xr4c6.qb)=0
+ v(xarray.xr4c7.q)={vsup} v(xarray.xr4c7.qb)=0
+ v(xarray.xr5c0.q)={vsup} v(xarray.xr5c0.qb)=0
+ v(xarray.xr5c1.q)={vsup} v(xarray.xr5c1.qb)=0
+ v(xarray.xr5c2.q)={vsup} v(xarray.xr5c2.qb)=0
+ v(xarray.xr5c3.q)={vsup} v(xarray.xr5c3.qb)=0
+ v(xarray.xr5c4.q)={vsup} v(xarray.xr5c4.qb)=0
+ v(xarray.xr5c5.q)={vsup} v(xarray.xr5c5.qb)=0
+ v(xarray.xr5c6.q)={vsup} v(xarray.xr5c6.qb)=0
+ v(xarray.xr5c7.q)={vsup} v(xarray.xr5c7.qb)=0
+ v(xarray.xr6c0.q)={vsup} v(xarray.xr6c0.qb)=0
+ v(xarray.xr6c1.q)={vsup} v(xarray.xr6c1.qb)=0
+ v(xarray.xr6c2.q)={vsup} v(xarray.xr6c2.qb)=0
+ v(xarray.xr6c3.q)={vsup} v(xarray.xr6c3.qb)=0
+ v(xarray.xr6c4.q)={vsup} v(xarray.xr6c4.qb)=0
+ v(xarray.xr6c5.q)={vsup} v(xarray.xr6c5.qb)=0
+ v(xarray.xr6c6.q)={vsup} v(xarray.xr6c6.qb)=0
+ v(xarray.xr6c7.q)={vsup} v(xarray.xr6c7.qb)=0
+ v(xarray.xr7c0.q)={vsup} v(xarray.xr7c0.qb)=0
+ v(xarray.xr7c1.q)={vsup} v(xarray.xr7c1.qb)=0
+ v(xarray.xr7c2.q)={vsup} v(xarray.xr7c2.qb)=0
+ v(xarray.xr7c3.q)={vsup} v(xarray.xr7c3.qb)=0
+ v(xarray.xr7c4.q)={vsup} v(xarray.xr7c4.qb)=0
+ v(xarray.xr7c5.q)={vsup} v(xarray.xr7c5.qb)=0
+ v(xarray.xr7c6.q)={vsup} v(xarray.xr7c6.qb)=0
+ v(xarray.xr7c7.q)={vsup} v(xarray.xr7c7.qb)=0
.save v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
.tran 0.05n 878n 0 2n
.meas tran op1_pre0 find v(bl0) at=66n
.meas tran op1_bl0 find v(bl0) at=106.5n
.meas tran op1_pre1 find v(bl1) at=66n
.meas tran op1_bl1 find v(bl1) at=106.5n
.meas tran op1_pre2 find v(bl2) at=66n
.meas tran op1_bl2 find v(bl2) at=106.5n
.meas tran op1_pre3 find v(bl3) at=66n
.meas tran op1_bl3 find v(bl3) at=106.5n
.meas tran op1_pre4 find v(bl4) at=66n
.meas tran op1_bl4 find v(bl4) at=106.5n
.meas tran op1_pre5 find v(bl5) at=66n
.meas tran op1_bl5 find v(bl5) at=106.5n
.meas tran op1_pre6 find v(bl6) at=66n
.meas tran op1_bl6 find v(bl6) at=106.5n
.meas tran op1_pre7 find v(bl7) at=66n
.meas tran op1_bl7 find v(bl7) at=106.5n
.meas tran op3_pre0 find v(bl0) at=175.5n
.meas tran op3_bl0 find v(bl0) at=216n
.meas tran op3_pre1 find v(bl1) at=175.5n
.meas tran op3_bl1 find v(bl1) at=216n
.meas tran op3_pre2 find v(bl2) at=175.5n
.meas tran op3_bl2 find v(bl2) at=216n
.meas tran op3_pre3 find v(bl3) at=175.5n
.meas tran op3_bl3 find v(bl3) at=216n
.meas tran op3_pre4 find v(bl4) at=175.5n
.meas tran op3_bl4 find v(bl4) at=216n
.meas tran op3_pre5 find v(bl5) at=175.5n
.meas tran op3_bl5 find v(bl5) at=216n
.meas tran op3_pre6 find v(bl6) at=175.5n
.meas tran op3_bl6 find v(bl6) at=216n
.meas tran op3_pre7 find v(bl7) at=175.5n
.meas tran op3_bl7 find v(bl7) at=216n
.meas tran op5_pre0 find v(bl0) at=285n
.meas tran op5_bl0 find v(bl0) at=325.5n
.meas tran op5_pre1 find v(bl1) at=285n
.meas tran op5_bl1 find v(bl1) at=325.5n
.meas tran op5_pre2 find v(bl2) at=285n
.meas tran op5_bl2 find v(bl2) at=325.5n
.meas tran op5_pre3 find v(bl3) at=285n
.meas tran op5_bl3 find v(bl3) at=325.5n
.meas tran op5_pre4 find v(bl4) at=285n
.meas tran op5_bl4 find v(bl4) at=325.5n
.meas tran op5_pre5 find v(bl5) at=285n
.meas tran op5_bl5 find v(bl5) at=325.5n
.meas tran op5_pre6 find v(bl6) at=285n
.meas tran op5_bl6 find v(bl6) at=325.5n
.meas tran op5_pre7 find v(bl7) at=285n
.meas tran op5_bl7 find v(bl7) at=325.5n
.meas tran op7_pre0 find v(bl0) at=394.5n
.meas tran op7_bl0 find v(bl0) at=435n
.meas tran op7_pre1 find v(bl1) at=394.5n
.meas tran op7_bl1 find v(bl1) at=435n
.meas tran op7_pre2 find v(bl2) at=394.5n
.meas tran op7_bl2 find v(bl2) at=435n
.meas tran op7_pre3 find v(bl3) at=394.5n
.meas tran op7_bl3 find v(bl3) at=435n
.meas tran op7_pre4 find v(bl4) at=394.5n
.meas tran op7_bl4 find v(bl4) at=435n
.meas tran op7_pre5 find v(bl5) at=394.5n
.meas tran op7_bl5 find v(bl5) at=435n
.meas tran op7_pre6 find v(bl6) at=394.5n
.meas tran op7_bl6 find v(bl6) at=435n
.meas tran op7_pre7 find v(bl7) at=394.5n
.meas tran op7_bl7 find v(bl7) at=435n
.meas tran op9_pre0 find v(bl0) at=504n
.meas tran op9_bl0 find v(bl0) at=544.5n
.meas tran op9_pre1 find v(bl1) at=504n
.meas tran op9_bl1 find v(bl1) at=544.5n
.meas tran op9_pre2 find v(bl2) at=504n
.meas tran op9_bl2 find v(bl2) at=544.5n
.meas tran op9_pre3 find v(bl3) at=504n
.meas tran op9_bl3 find v(bl3) at=544.5n
.meas tran op9_pre4 find v(bl4) at=504n
.meas tran op9_bl4 find v(bl4) at=544.5n
.meas tran op9_pre5 find v(bl5) at=504n
.meas tran op9_bl5 find v(bl5) at=544.5n
.meas tran op9_pre6 find v(bl6) at=504n
.meas tran op9_bl6 find v(bl6) at=544.5n
.meas tran op9_pre7 find v(bl7) at=504n
.meas tran op9_bl7 find v(bl7) at=544.5n
.meas tran op11_pre0 find v(bl0) at=613.5n
.meas tran op11_bl0 find v(bl0) at=654n
.meas tran op11_pre1 find v(bl1) at=613.5n
.meas tran op11_bl1 find v(bl1) at=654n
.meas tran op11_pre2 find v(bl2) at=613.5n
.meas tran op11_bl2 find v(bl2) at=654n
.meas tran op11_pre3 find v(bl3) at=613.5n
.meas tran op11_bl3 find v(bl3) at=654n
.meas tran op11_pre4 find v(bl4) at=613.5n
.meas tran op11_bl4 find v(bl4) at=654n
.meas tran op11_pre5 find v(bl5) at=613.5n
.meas tran op11_bl5 find v(bl5) at=654n
.meas tran op11_pre6 find v(bl6) at=613.5n
.meas tran op11_bl6 find v(bl6) at=654n
.meas tran op11_pre7 find v(bl7) at=613.5n
.meas tran op11_bl7 find v(bl7) at=654n
.meas tran op13_pre0 find v(bl0) at=723n
.meas tran op13_bl0 find v(bl0) at=763.5n
.meas tran op13_pre1 find v(bl1) at=723n
.meas tran op13_bl1 find v(bl1) at=763.5n
.meas tran op13_pre2 find v(bl2) at=723n
.meas tran op13_bl2 find v(bl2) at=763.5n
.meas tran op13_pre3 find v(bl3) at=723n
.meas tran op13_bl3 find v(bl3) at=763.5n
.meas tran op13_pre4 find v(bl4) at=723n
.meas tran op13_bl4 find v(bl4) at=763.5n
.meas tran op13_pre5 find v(bl5) at=723n
.meas tran op13_bl5 find v(bl5) at=763.5n
.meas tran op13_pre6 find v(bl6) at=723n
.meas tran op13_bl6 find v(bl6) at=763.5n
.meas tran op13_pre7 find v(bl7) at=723n
.meas tran op13_bl7 find v(bl7) at=763.5n
.meas tran op15_pre0 find v(bl0) at=832.5n
.meas tran op15_bl0 find v(bl0) at=873n
.meas tran op15_pre1 find v(bl1) at=832.5n
.meas tran op15_bl1 find v(bl1) at=873n
.meas tran op15_pre2 find v(bl2) at=832.5n
.meas tran op15_bl2 find v(bl2) at=873n
.meas tran op15_pre3 find v(bl3) at=832.5n
.meas tran op15_bl3 find v(bl3) at=873n
.meas tran op15_pre4 find v(bl4) at=832.5n
.meas tran op15_bl4 find v(bl4) at=873n
.meas tran op15_pre5 find v(bl5) at=832.5n
.meas tran op15_bl5 find v(bl5) at=873n
.meas tran op15_pre6 find v(bl6) at=832.5n
.meas tran op15_bl6 find v(bl6) at=873n
.meas tran op15_pre7 find v(bl7) at=832.5n
.meas tran op15_bl7 find v(bl7) at=873n
.end
