# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 78
batch = 4
seed = 1
tier = 2
area_um2 = 7.1217
width_nm = 5790
height_nm = 1230
deck = 3
place = 0

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 290
l2 = 325
l3 = 340
l4 = 335
l5 = 195
w3 = 900
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 434.2139722823696
misses = 0
mean = 460.57769776703924
sigma = 12.288357951606221

[screen.rows."hold_snm1@ss"]
worst = 188.73847125765946
misses = 0
mean = 197.42621168765493
sigma = 4.941277230076118

[screen.rows."read_held0@ss"]
worst = 799.9993325893389
misses = 0
mean = 799.9995756299899
sigma = 0.00010095174722272696

[screen.rows."read_held1@ss"]
worst = 799.7245699168149
misses = 0
mean = 799.8151668880718
sigma = 0.03671725241141977

[screen.rows."write_t0@ss"]
worst = 0.3917026488506572
misses = 0
mean = 0.35740863688289287
sigma = 0.019616567564769122

[screen.rows."write_t1@ss"]
worst = 0.7299414058574456
misses = 0
mean = 0.6888168062762539
sigma = 0.02613324323353656

[screen.rows."halfselect_held1@ss"]
worst = 799.7245702721211
misses = 0
mean = 799.8151672985686
sigma = 0.03671725717155311

[screen.rows."halfselect_duty@ss"]
worst = 0.9982930291444063
misses = 0
mean = 0.9987902622281885
sigma = 0.0002036829755237534
edge = 0.9981792133016172

[screen.rows."write_read_16x2@ss"]
worst = 148.70818197586877
misses = 0
mean = 391.4651672554858
sigma = 77.49485502035485
read0_ns_mean = 9.041236206632297
read0_ns_sigma = 9.827257192779681
edge = 38.52300778497134

[violations]
hold_snm0 = -3.1574703878752093
hold_snm1 = -0.5253726427381347
read_held0 = -7.999953889984685
read_held1 = -7.976876784735876
write_t0 = -0.9919637796588264
write_t1 = -0.9852639999008019
halfselect_held1 = -7.976876785563609
halfselect_duty = -0.5689803203046317
write_read_16x2 = -2.973800049529267

[nominal]

[nominal.tt]
write0_ns = 0.2424571174214929
write0_margin_mv = 420.01152693862105
write0_held_mv = 799.9996592621766
write1_ns = 0.623734353565041
write1_margin_mv = 425.0225839339351
write1_held_mv = 799.9056337489202
margin_mv = 420.01152693862105
read0_ns = 1.6666348015851327
read_held0_mv = 799.9996592823547
read_q0_mv = 73.98506837576457
read_held1_mv = 799.9056329473539
read_q1_mv = 799.9993081643316
halfselect_qb_mv = 77.92129917114399
halfselect_duty_max = 0.9982268735766411
halfselect_held1_mv = 799.905633418777
snm0_mv = 497.4408167562188
snm1_mv = 191.3080675696195
leak_q1_pa = 0.32956734672025256
peer_leak_pa = 0.030854117004375237
leak_ratio_q1 = 10.681470698821768

[nominal.ss]
write0_ns = 0.355910689967871
write0_margin_mv = 419.405655673908
write0_held_mv = 799.9996029311187
write1_ns = 0.7011206487123758
write1_margin_mv = 424.3000078018627
write1_held_mv = 799.8171731788283
margin_mv = 419.405655673908
read0_ns = 4.798683383436895
read_held0_mv = 799.9996029500154
read_q0_mv = 60.25786824120222
read_held1_mv = 799.817172439719
read_q1_mv = 799.9994521507693
halfselect_qb_mv = 77.45948064981502
halfselect_duty_max = 0.999064058996737
halfselect_held1_mv = 799.8171728397552
snm0_mv = 462.59288416994696
snm1_mv = 197.565871236406
leak_q1_pa = 0.11281015862120783
peer_leak_pa = 0.0065932502513188496
leak_ratio_q1 = 17.109946433269748

[nominal.ff]
write0_ns = 0.1659680308549074
write0_margin_mv = 418.94997275827666
write0_held_mv = 799.9996715247325
write1_ns = 0.5691517863332649
write1_margin_mv = 410.9268891068911
write1_held_mv = 799.8320463476214
margin_mv = 410.9268891068911
read0_ns = 1.2794092413776497
read_held0_mv = 799.9996715452581
read_q0_mv = 83.49597425635208
read_held1_mv = 799.8320453836741
read_q1_mv = 799.9990748373125
halfselect_qb_mv = 78.86661835423132
halfselect_duty_max = 0.9966835519298911
halfselect_held1_mv = 799.8320459640306
snm0_mv = 527.6683673811217
snm1_mv = 177.73635724878187
leak_q1_pa = 0.9622938432424579
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 3.0285277171070164

[nominal.sf]
write0_ns = 0.1428010268533093
write0_margin_mv = 419.47504857102257
write0_held_mv = 799.9953889246191
write1_ns = 0.552291380396781
write1_margin_mv = 423.9003761491185
write1_held_mv = 799.965962052544
margin_mv = 419.47504857102257
read0_ns = 1.8277471687356268
read_held0_mv = 799.9953889984685
read_q0_mv = 33.605321706044855
read_held1_mv = 799.9659496602573
read_q1_mv = 799.9877112043598
halfselect_qb_mv = 78.07524736010649
halfselect_duty_max = 0.9921312918886542
halfselect_held1_mv = 799.9659593370465
snm0_mv = 375.7470387875209
snm1_mv = 146.4413301357574
leak_q1_pa = 1.5114656589851598
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.8028596542047186

[nominal.fs]
write0_ns = 0.4018110170586766
write0_margin_mv = 416.99143568974796
write0_held_mv = 799.999973510308
write1_ns = 0.7368000049599033
write1_margin_mv = 397.3800049529267
write1_held_mv = 797.6876792330966
margin_mv = 397.3800049529267
read0_ns = 2.473747578896166
read_held0_mv = 799.9999735111459
read_q0_mv = 65.57864526846771
read_held1_mv = 797.6876784735877
read_q1_mv = 799.9999549766579
halfselect_qb_mv = 92.78420337667386
halfselect_duty_max = 0.9687980320304632
halfselect_held1_mv = 797.6876785563609
snm0_mv = 512.3152697201438
snm1_mv = 112.53726427381346
leak_q1_pa = 0.08528355972814428
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.3655026927062278

[fault_snm1_mv]
tt = 156.83782322916477
ss = 178.2579641637082
ff = 121.48672040256554
sf = 144.13246782286362
fs = 29.1955047016763
