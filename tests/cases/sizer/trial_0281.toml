# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 281
batch = 17
seed = 1
tier = 2
area_um2 = 6.306299999999999
width_nm = 5390
height_nm = 1170
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 240
l2 = 325
l3 = 215
l4 = 305
l5 = 200
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 426.7792053520852
misses = 0
mean = 445.7758046593127
sigma = 8.419031075390802

[screen.rows."hold_snm1@ss"]
worst = 232.95593730553924
misses = 0
mean = 255.0831937868242
sigma = 8.310745572757963

[screen.rows."read_held0@ss"]
worst = 799.999577203907
misses = 0
mean = 799.9997374979773
sigma = 7.18503821131568e-05

[screen.rows."read_held1@ss"]
worst = 799.5973333954429
misses = 0
mean = 799.7276222030323
sigma = 0.062101586816081925

[screen.rows."write_t0@ss"]
worst = 0.7283684588938151
misses = 0
mean = 0.6084753171546778
sigma = 0.05506689162171711

[screen.rows."write_t1@ss"]
worst = 0.7530021353509682
misses = 0
mean = 0.7229917991044719
sigma = 0.020131627986262383

[screen.rows."halfselect_held1@ss"]
worst = 799.5973334283797
misses = 0
mean = 799.7276222251039
sigma = 0.06210158601549511

[screen.rows."halfselect_duty@ss"]
worst = 0.9996118005365133
misses = 0
mean = 0.9999838250223547
sigma = 7.924088366371122e-05
edge = 0.9997461023713636

[screen.rows."write_read_16x2@ss"]
worst = 405.4022172265646
misses = 0
mean = 418.1333976216948
sigma = 2.735221539536417
read0_ns_mean = 6.814704976860805
read0_ns_sigma = 4.2036218786049835
edge = 19.425570612675756

[violations]
hold_snm0 = -3.1619225197135012
hold_snm1 = -0.6743165918162264
read_held0 = -7.999966148171707
read_held1 = -7.978045459551615
write_t0 = -0.9844736833642028
write_t1 = -0.9847892307718081
halfselect_held1 = -7.97804545956484
halfselect_duty = -0.692965804547071
write_read_16x2 = -2.979984064596258

[nominal]

[nominal.tt]
write0_ns = 0.4232708235406637
write0_margin_mv = 420.43322553776414
write0_held_mv = 799.9997359414476
write1_ns = 0.6322161603121259
write1_margin_mv = 423.7977999147861
write1_held_mv = 799.8831144461385
margin_mv = 420.43322553776414
read0_ns = 3.580560667567397
read_held0_mv = 799.9997359498756
read_q0_mv = 52.57331246034527
read_held1_mv = 799.8831144087294
read_q1_mv = 799.9999737888039
halfselect_qb_mv = 78.95930940066937
halfselect_duty_max = 0.9997177794575691
halfselect_held1_mv = 799.8831144211686
snm0_mv = 451.07776248585924
snm1_mv = 245.31362496649274
leak_q1_pa = 0.045772847317993026
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.4835821315116247

[nominal.ss]
write0_ns = 0.5976384480047408
write0_margin_mv = 418.701640102302
write0_held_mv = 799.9997246774602
write1_ns = 0.7172433227448636
write1_margin_mv = 422.8771521667718
write1_held_mv = 799.7595685195959
margin_mv = 418.701640102302
read0_ns = 5.006809410438805
read_held0_mv = 799.9997246876267
read_q0_mv = 49.12618217536017
read_held1_mv = 799.759568612617
read_q1_mv = 799.999962020387
halfselect_qb_mv = 78.61627580396018
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7595686315645
snm0_mv = 445.4643658212841
snm1_mv = 256.7160383677481
leak_q1_pa = 0.027415352973902962
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.157888678779906

[nominal.ff]
write0_ns = 0.31487682081152
write0_margin_mv = 420.5433403163562
write0_held_mv = 799.9997257128362
write1_ns = 0.5865543615531834
write1_margin_mv = 410.8309959834554
write1_held_mv = 799.8303957966009
margin_mv = 410.8309959834554
read0_ns = 2.574707075011432
read_held0_mv = 799.9997257211663
read_q0_mv = 55.63763318200773
read_held1_mv = 799.8303957754193
read_q1_mv = 799.9999799664039
halfselect_qb_mv = 79.8505002302851
halfselect_duty_max = 0.9990312699228525
halfselect_held1_mv = 799.8303957855198
snm0_mv = 447.0757294985751
snm1_mv = 219.95221490375147
leak_q1_pa = 0.08208104335105659
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.2583236654974272

[nominal.sf]
write0_ns = 0.2549215456266225
write0_margin_mv = 421.01986728844236
write0_held_mv = 799.9966147208717
write1_ns = 0.5701070817447658
write1_margin_mv = 422.7365170842996
write1_held_mv = 799.9724436171729
margin_mv = 421.01986728844236
read0_ns = 2.1088232614893343
read_held0_mv = 799.9966148171707
read_q0_mv = 43.03844775571362
read_held1_mv = 799.9724431082277
read_q1_mv = 799.9994107313223
halfselect_qb_mv = 79.0309458458223
halfselect_duty_max = 0.9994188165292144
halfselect_held1_mv = 799.9724434643842
snm0_mv = 376.1922519713501
snm1_mv = 221.51636909468206
leak_q1_pa = 0.20319141334768087
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.37679974650947895

[nominal.fs]
write0_ns = 0.7763158317898604
write0_margin_mv = 413.6533354013301
write0_held_mv = 799.9999792955767
write1_ns = 0.7605384614095954
write1_margin_mv = 397.9984064596258
write1_held_mv = 797.804545978947
margin_mv = 397.9984064596258
read0_ns = 7.19092997298138
read_held0_mv = 799.9999792959433
read_q0_mv = 47.675323679676914
read_held1_mv = 797.8045459551615
read_q1_mv = 799.9999982629886
halfselect_qb_mv = 90.78470510924929
halfselect_duty_max = 0.9811965804547071
halfselect_held1_mv = 797.804545956484
snm0_mv = 388.81462671542147
snm1_mv = 127.43165918162263
leak_q1_pa = 0.018291358011568448
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07839153950523205

[fault_snm1_mv]
tt = 176.45974316497507
ss = 208.2252556596558
ff = 136.98852693266272
sf = 213.9625699297648
fs = 42.676994056096994
