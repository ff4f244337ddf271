* write recovery bench: row 15 of array_16x2_5t read back 2, 3, 5, 8, 12, 20, 35, 60 ns after WE falls
* Written by benches/write_column.py from the cycle times.
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vwe we 0 PWL(0n 0 2.375n 0 3.625n {vsup} 60.88n {vsup} 62.12n 0 70.88n 0 72.12n {vsup} 129.4n {vsup} 130.6n 0 177.4n 0 178.6n {vsup} 235.9n {vsup} 237.1n 0 245.9n 0 247.1n {vsup} 304.4n {vsup} 305.6n 0 353.4n 0 354.6n {vsup} 411.9n {vsup} 413.1n 0 421.9n 0 423.1n {vsup} 480.4n {vsup} 481.6n 0 531.4n 0 532.6n {vsup} 589.9n {vsup} 591.1n 0 599.9n 0 601.1n {vsup} 658.4n {vsup} 659.6n 0 712.4n 0 713.6n {vsup} 770.9n {vsup} 772.1n 0 780.9n 0 782.1n {vsup} 839.4n {vsup} 840.6n 0 897.4n 0 898.6n {vsup} 955.9n {vsup} 957.1n 0 965.9n 0 967.1n {vsup} 1024n {vsup} 1026n 0 1090n 0 1092n {vsup} 1149n {vsup} 1150n 0 1159n 0 1160n {vsup} 1217n {vsup} 1219n 0 1298n 0 1300n {vsup} 1357n {vsup} 1358n 0 1367n 0 1368n {vsup} 1425n {vsup} 1427n 0)
Vpchg_b pchg_b 0 PWL(0n 0 1.375n 0 2.625n {vsup} 60.88n {vsup} 62.12n 0 69.88n 0 71.12n {vsup} 129.4n {vsup} 130.6n 0 131.4n 0 132.6n {vsup} 171.4n {vsup} 172.6n 0 176.4n 0 177.6n {vsup} 235.9n {vsup} 237.1n 0 244.9n 0 246.1n {vsup} 304.4n {vsup} 305.6n 0 307.4n 0 308.6n {vsup} 347.4n {vsup} 348.6n 0 352.4n 0 353.6n {vsup} 411.9n {vsup} 413.1n 0 420.9n 0 422.1n {vsup} 480.4n {vsup} 481.6n 0 485.4n 0 486.6n {vsup} 525.4n {vsup} 526.6n 0 530.4n 0 531.6n {vsup} 589.9n {vsup} 591.1n 0 598.9n 0 600.1n {vsup} 658.4n {vsup} 659.6n 0 666.4n 0 667.6n {vsup} 706.4n {vsup} 707.6n 0 711.4n 0 712.6n {vsup} 770.9n {vsup} 772.1n 0 779.9n 0 781.1n {vsup} 839.4n {vsup} 840.6n 0 851.4n 0 852.6n {vsup} 891.4n {vsup} 892.6n 0 896.4n 0 897.6n {vsup} 955.9n {vsup} 957.1n 0 964.9n 0 966.1n {vsup} 1024n {vsup} 1026n 0 1044n 0 1046n {vsup} 1084n {vsup} 1086n 0 1089n 0 1091n {vsup} 1149n {vsup} 1150n 0 1158n 0 1159n {vsup} 1217n {vsup} 1219n 0 1252n 0 1254n {vsup} 1292n {vsup} 1294n 0 1297n 0 1299n {vsup} 1357n {vsup} 1358n 0 1366n 0 1367n {vsup} 1425n {vsup} 1427n 0 1485n 0 1487n {vsup} 1525n {vsup} 1527n 0)
Vdin0 din0 0 PWL(0n {vsup} 69.88n {vsup} 71.12n 0 176.4n 0 177.6n {vsup} 244.9n {vsup} 246.1n 0 352.4n 0 353.6n {vsup} 420.9n {vsup} 422.1n 0 530.4n 0 531.6n {vsup} 598.9n {vsup} 600.1n 0 711.4n 0 712.6n {vsup} 779.9n {vsup} 781.1n 0 896.4n 0 897.6n {vsup} 964.9n {vsup} 966.1n 0 1089n 0 1091n {vsup} 1158n {vsup} 1159n 0 1297n 0 1299n {vsup} 1366n {vsup} 1367n 0)
Vdin1 din1 0 PWL(0n 0 69.88n 0 71.12n {vsup} 176.4n {vsup} 177.6n 0 244.9n 0 246.1n {vsup} 352.4n {vsup} 353.6n 0 420.9n 0 422.1n {vsup} 530.4n {vsup} 531.6n 0 598.9n 0 600.1n {vsup} 711.4n {vsup} 712.6n 0 779.9n 0 781.1n {vsup} 896.4n {vsup} 897.6n 0 964.9n 0 966.1n {vsup} 1089n {vsup} 1091n 0 1158n 0 1159n {vsup} 1297n {vsup} 1299n 0 1366n 0 1367n {vsup})
Vrwl rwl 0 PWL(0n 0 9.375n 0 10.62n {vsup} 59.38n {vsup} 60.62n 0 77.88n 0 79.12n {vsup} 127.9n {vsup} 129.1n 0 131.4n 0 132.6n {vsup} 171.4n {vsup} 172.6n 0 184.4n 0 185.6n {vsup} 234.4n {vsup} 235.6n 0 252.9n 0 254.1n {vsup} 302.9n {vsup} 304.1n 0 307.4n 0 308.6n {vsup} 347.4n {vsup} 348.6n 0 360.4n 0 361.6n {vsup} 410.4n {vsup} 411.6n 0 428.9n 0 430.1n {vsup} 478.9n {vsup} 480.1n 0 485.4n 0 486.6n {vsup} 525.4n {vsup} 526.6n 0 538.4n 0 539.6n {vsup} 588.4n {vsup} 589.6n 0 606.9n 0 608.1n {vsup} 656.9n {vsup} 658.1n 0 666.4n 0 667.6n {vsup} 706.4n {vsup} 707.6n 0 719.4n 0 720.6n {vsup} 769.4n {vsup} 770.6n 0 787.9n 0 789.1n {vsup} 837.9n {vsup} 839.1n 0 851.4n 0 852.6n {vsup} 891.4n {vsup} 892.6n 0 904.4n 0 905.6n {vsup} 954.4n {vsup} 955.6n 0 972.9n 0 974.1n {vsup} 1023n {vsup} 1024n 0 1044n 0 1046n {vsup} 1084n {vsup} 1086n 0 1097n 0 1099n {vsup} 1147n {vsup} 1149n 0 1166n 0 1167n {vsup} 1216n {vsup} 1217n 0 1252n 0 1254n {vsup} 1292n {vsup} 1294n 0 1305n 0 1307n {vsup} 1355n {vsup} 1357n 0 1374n 0 1375n {vsup} 1424n {vsup} 1425n 0 1485n 0 1487n {vsup} 1525n {vsup} 1527n 0)
Vwwl wwl 0 PWL(0n 0 9.875n 0 11.12n {vsup} 59.88n {vsup} 61.12n 0 78.38n 0 79.62n {vsup} 128.4n {vsup} 129.6n 0 184.9n 0 186.1n {vsup} 234.9n {vsup} 236.1n 0 253.4n 0 254.6n {vsup} 303.4n {vsup} 304.6n 0 360.9n 0 362.1n {vsup} 410.9n {vsup} 412.1n 0 429.4n 0 430.6n {vsup} 479.4n {vsup} 480.6n 0 538.9n 0 540.1n {vsup} 588.9n {vsup} 590.1n 0 607.4n 0 608.6n {vsup} 657.4n {vsup} 658.6n 0 719.9n 0 721.1n {vsup} 769.9n {vsup} 771.1n 0 788.4n 0 789.6n {vsup} 838.4n {vsup} 839.6n 0 904.9n 0 906.1n {vsup} 954.9n {vsup} 956.1n 0 973.4n 0 974.6n {vsup} 1023n {vsup} 1025n 0 1098n 0 1099n {vsup} 1148n {vsup} 1149n 0 1166n 0 1168n {vsup} 1216n {vsup} 1218n 0 1306n 0 1307n {vsup} 1356n {vsup} 1357n 0 1374n 0 1376n {vsup} 1424n {vsup} 1426n 0)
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
.tran 0.05n 1532n 0 0.5n
.meas tran start0 find v(bl0) at=131.5n
.meas tran low0 find v(bl0) at=172n
.meas tran margin0_0 param='1000*(vsup/2 - low0)'
.meas tran high0 find v(bl1) at=172n
.meas tran margin1_0 param='1000*(high0 - vsup/2)'
.meas tran start1 find v(bl0) at=307.5n
.meas tran low1 find v(bl0) at=348n
.meas tran margin0_1 param='1000*(vsup/2 - low1)'
.meas tran high1 find v(bl1) at=348n
.meas tran margin1_1 param='1000*(high1 - vsup/2)'
.meas tran start2 find v(bl0) at=485.5n
.meas tran low2 find v(bl0) at=526n
.meas tran margin0_2 param='1000*(vsup/2 - low2)'
.meas tran high2 find v(bl1) at=526n
.meas tran margin1_2 param='1000*(high2 - vsup/2)'
.meas tran start3 find v(bl0) at=666.5n
.meas tran low3 find v(bl0) at=707n
.meas tran margin0_3 param='1000*(vsup/2 - low3)'
.meas tran high3 find v(bl1) at=707n
.meas tran margin1_3 param='1000*(high3 - vsup/2)'
.meas tran start4 find v(bl0) at=851.5n
.meas tran low4 find v(bl0) at=892n
.meas tran margin0_4 param='1000*(vsup/2 - low4)'
.meas tran high4 find v(bl1) at=892n
.meas tran margin1_4 param='1000*(high4 - vsup/2)'
.meas tran start5 find v(bl0) at=1044n
.meas tran low5 find v(bl0) at=1085n
.meas tran margin0_5 param='1000*(vsup/2 - low5)'
.meas tran high5 find v(bl1) at=1085n
.meas tran margin1_5 param='1000*(high5 - vsup/2)'
.meas tran start6 find v(bl0) at=1252n
.meas tran low6 find v(bl0) at=1293n
.meas tran margin0_6 param='1000*(vsup/2 - low6)'
.meas tran high6 find v(bl1) at=1293n
.meas tran margin1_6 param='1000*(high6 - vsup/2)'
.meas tran start7 find v(bl0) at=1486n
.meas tran low7 find v(bl0) at=1526n
.meas tran margin0_7 param='1000*(vsup/2 - low7)'
.meas tran high7 find v(bl1) at=1526n
.meas tran margin1_7 param='1000*(high7 - vsup/2)'
.end
