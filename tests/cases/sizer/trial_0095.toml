# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 95
batch = 5
seed = 1
tier = 2
area_um2 = 5.9777000000000005
width_nm = 5290
height_nm = 1130
deck = 3
place = 0

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 305
l2 = 260
l3 = 200
l4 = 285
l5 = 195
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 451.6899388735494
misses = 0
mean = 471.64248446224883
sigma = 9.84412873402999

[screen.rows."hold_snm1@ss"]
worst = 215.6140755772223
misses = 0
mean = 229.6001281885509
sigma = 7.480005514714196

[screen.rows."read_held0@ss"]
worst = 799.9996927369997
misses = 0
mean = 799.9998079604051
sigma = 5.202437736159762e-05

[screen.rows."read_held1@ss"]
worst = 799.2403996362295
misses = 0
mean = 799.5462500513376
sigma = 0.11930418809289083

[screen.rows."write_t0@ss"]
worst = 0.47576803893968744
misses = 0
mean = 0.4073615476746289
sigma = 0.029597024844010857

[screen.rows."write_t1@ss"]
worst = 0.7834426947799074
misses = 0
mean = 0.7288270195039317
sigma = 0.02218192550281182

[screen.rows."halfselect_held1@ss"]
worst = 799.2403996794192
misses = 0
mean = 799.5462500985109
sigma = 0.11930418765516904

[screen.rows."halfselect_duty@ss"]
worst = 0.9961240300908685
misses = 0
mean = 0.9975112677396586
sigma = 0.0005818864690780414
edge = 0.9957656083324244

[screen.rows."write_read_16x2@ss"]
worst = 416.08435854824864
misses = 0
mean = 416.42637628581144
sigma = 0.27083982309936344
read0_ns_mean = 5.451958083884009
read0_ns_sigma = 4.36561271092911
edge = 18.548796216671338

[violations]
hold_snm0 = -3.3034851816393687
hold_snm1 = -0.2466574685672923
read_held0 = -7.9999722478453155
read_held1 = -7.953658566364486
write_t0 = -0.9900764125912795
write_t1 = -0.9844176201015589
halfselect_held1 = -7.953658576009365
halfselect_duty = -0.1293419273048635
write_read_16x2 = -2.951321193105725

[nominal]

[nominal.tt]
write0_ns = 0.27092996246105727
write0_margin_mv = 417.2273245807555
write0_held_mv = 799.9998292694344
write1_ns = 0.6356054718762323
write1_margin_mv = 426.6254787799687
write1_held_mv = 799.8056364532206
margin_mv = 417.2273245807555
read0_ns = 1.9247341038097403
read_held0_mv = 799.9998292808938
read_q0_mv = 78.57284558313549
read_held1_mv = 799.8056363823091
read_q1_mv = 799.9999064711742
halfselect_qb_mv = 79.7729256404444
halfselect_duty_max = 0.998418833129108
halfselect_held1_mv = 799.8056364381392
snm0_mv = 485.8767392809899
snm1_mv = 215.62612692572455
leak_q1_pa = 0.2553036720833596
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 8.274076318979603

[nominal.ss]
write0_ns = 0.40126410651527245
write0_margin_mv = 416.3597242155589
write0_held_mv = 799.9998225115247
write1_ns = 0.733642968340618
write1_margin_mv = 426.38523883684576
write1_held_mv = 799.5556924928416
margin_mv = 416.3597242155589
read0_ns = 3.5938555511289962
read_held0_mv = 799.9998225208084
read_q0_mv = 64.95055680592118
read_held1_mv = 799.5556923539637
read_q1_mv = 799.9999293389453
halfselect_qb_mv = 79.84693712623249
halfselect_duty_max = 0.9975909413769841
halfselect_held1_mv = 799.5556923979863
snm0_mv = 473.35492013813007
snm1_mv = 229.34083204340814
leak_q1_pa = 0.07325701324853093
peer_leak_pa = 0.006591515527842873
leak_ratio_q1 = 11.113834586156983

[nominal.ff]
write0_ns = 0.19369648383040428
write0_margin_mv = 416.0035839149758
write0_held_mv = 799.9998148484552
write1_ns = 0.5775541018370376
write1_margin_mv = 409.5336495907156
write1_held_mv = 799.7616492731852
margin_mv = 409.5336495907156
read0_ns = 1.3880227121423445
read_held0_mv = 799.9998148618702
read_q0_mv = 91.55544151528838
read_held1_mv = 799.7616491893506
read_q1_mv = 799.9998631998745
halfselect_qb_mv = 80.98727805436847
halfselect_duty_max = 0.9969138903543353
halfselect_held1_mv = 799.7616492676642
snm0_mv = 489.45303891942467
snm1_mv = 187.82712831646535
leak_q1_pa = 0.8959201246551765
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 2.8196365890585167

[nominal.sf]
write0_ns = 0.1590518716318705
write0_margin_mv = 415.9400328211392
write0_held_mv = 799.9972246962257
write1_ns = 0.5614295712964008
write1_margin_mv = 425.7010307374526
write1_held_mv = 799.9583997552764
margin_mv = 415.9400328211392
read0_ns = 1.5300460778721003
read_held0_mv = 799.9972247845316
read_q0_mv = 47.42236717215658
read_held1_mv = 799.9583982346185
read_q1_mv = 799.9980086708364
halfselect_qb_mv = 79.41502488665832
halfselect_duty_max = 0.9982289373874664
halfselect_held1_mv = 799.9583995413146
snm0_mv = 390.3485181639369
snm1_mv = 193.38768693649735
leak_q1_pa = 1.4597065621665093
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.706877662587074

[nominal.fs]
write0_ns = 0.49617937043602645
write0_margin_mv = 412.98407030694233
write0_held_mv = 799.9999887092147
write1_ns = 0.779118994922058
write1_margin_mv = 395.1321193105725
write1_held_mv = 795.3658566378524
margin_mv = 395.1321193105725
read0_ns = 3.2420145972029246
read_held0_mv = 799.9999887095327
read_q0_mv = 60.89806126095826
read_held1_mv = 795.3658566364486
read_q1_mv = 799.9999944754027
halfselect_qb_mv = 182.94797178130526
halfselect_duty_max = 0.9248341927304864
halfselect_held1_mv = 795.3658576009366
snm0_mv = 436.0141739720212
snm1_mv = 84.66574685672923
leak_q1_pa = 0.05981594885205721
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.2563552745909828

[fault_snm1_mv]
tt = 181.3018632443411
ss = 207.4973732311106
ff = 144.87048609391005
sf = 191.45834897582142
fs = 29.55685940402939
