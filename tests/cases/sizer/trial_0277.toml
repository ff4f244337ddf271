# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 277
batch = 17
seed = 1
tier = 2
area_um2 = 5.553300000000001
width_nm = 5190
height_nm = 1070
deck = 1
place = 1
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 275
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 428.88727080965356
misses = 0
mean = 448.0290034575789
sigma = 9.318457525379511

[screen.rows."hold_snm1@ss"]
worst = 224.4448403343545
misses = 0
mean = 251.1508800983198
sigma = 9.84632885760699

[screen.rows."read_held0@ss"]
worst = 799.9996462246769
misses = 0
mean = 799.999788164216
sigma = 6.24925057288029e-05

[screen.rows."read_held1@ss"]
worst = 799.4082053180549
misses = 0
mean = 799.611906428578
sigma = 0.0959754250581856

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.645999292009582
sigma = 19.884409400924657

[screen.rows."write_t1@ss"]
worst = 0.7470015936081609
misses = 0
mean = 0.7072497412400178
sigma = 0.02401621649986091

[screen.rows."halfselect_held1@ss"]
worst = 799.4082053428068
misses = 0
mean = 799.6119064429416
sigma = 0.0959754250961399

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = -0.1582948151727659
misses = 1
mean = 391.96642159164816
sigma = 90.75821809497778

[violations]
hold_snm0 = -3.1730012402835683
hold_snm1 = -0.40785957980007564
read_held0 = -7.999969362300614
read_held1 = -7.96466443176426
write_t0 = -0.9843589431755979
write_t1 = -0.9848679387088063
halfselect_held1 = -7.964664431797316
halfselect_duty = -0.4607872263938184
write_read_16x2 = -2.9746165128924584

[nominal]

[nominal.tt]
write0_ns = 0.40912856673468667
write0_margin_mv = 418.7197191774253
write0_held_mv = 799.9997954393234
write1_ns = 0.6234744104162786
write1_margin_mv = 423.2411382482174
write1_held_mv = 799.8366262095976
margin_mv = 418.7197191774253
read0_ns = 3.3690139034786597
read_held0_mv = 799.9997954454174
read_q0_mv = 51.2136654911966
read_held1_mv = 799.8366261739212
read_q1_mv = 799.9999854108806
halfselect_qb_mv = 81.54004967401434
halfselect_duty_max = 0.9998660227283835
halfselect_held1_mv = 799.8366261814682
snm0_mv = 449.9573547357955
snm1_mv = 233.2405338692888
leak_q1_pa = 0.02685373624855547
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8702872121378225

[nominal.ss]
write0_ns = 0.5758632943616622
write0_margin_mv = 417.1763022414081
write0_held_mv = 799.999777645797
write1_ns = 0.7006432924668928
write1_margin_mv = 422.3593452197373
write1_held_mv = 799.66181511622
margin_mv = 417.1763022414081
read0_ns = 5.452451543366777
read_held0_mv = 799.9997776533223
read_q0_mv = 49.91778350216548
read_held1_mv = 799.6618149022785
read_q1_mv = 799.9999769962391
halfselect_qb_mv = 80.8519283746557
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6618149138777
snm0_mv = 448.2470592490073
snm1_mv = 253.54665518811538
leak_q1_pa = 0.017705224558207798
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.6851794444950055

[nominal.ff]
write0_ns = 0.2966574259355923
write0_margin_mv = 418.63653759025476
write0_held_mv = 799.9997919386471
write1_ns = 0.5819345448708191
write1_margin_mv = 410.1105236905699
write1_held_mv = 799.777227776785
margin_mv = 410.1105236905699
read0_ns = 2.388347543912815
read_held0_mv = 799.9997919439322
read_q0_mv = 52.045049984511955
read_held1_mv = 799.7772277647655
read_q1_mv = 799.9999898683902
halfselect_qb_mv = 83.301161572884
halfselect_duty_max = 0.9983527343720198
halfselect_held1_mv = 799.7772277707691
snm0_mv = 443.06250070073224
snm1_mv = 198.7327755342935
leak_q1_pa = 0.044214165627611546
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.1391498556248304

[nominal.sf]
write0_ns = 0.23466658095063053
write0_margin_mv = 419.01063853038164
write0_held_mv = 799.9969361775409
write1_ns = 0.5597798236724572
write1_margin_mv = 422.2823435632022
write1_held_mv = 799.9654798329294
margin_mv = 419.01063853038164
read0_ns = 2.100149780102768
read_held0_mv = 799.9969362300614
read_q0_mv = 34.60306940704139
read_held1_mv = 799.9654794687851
read_q1_mv = 799.999570285648
halfselect_qb_mv = 81.51341103306345
halfselect_duty_max = 0.9994393046945333
halfselect_held1_mv = 799.9654797602003
snm0_mv = 384.8576675516096
snm1_mv = 221.53625671905914
leak_q1_pa = 0.14888156826105908
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2760871449066134

[nominal.fs]
write0_ns = 0.7820528412201089
write0_margin_mv = 411.80294372979694
write0_held_mv = 799.9999857309341
write1_ns = 0.756603064559684
write1_margin_mv = 397.4616512892458
write1_held_mv = 796.4664436267171
margin_mv = 397.4616512892458
read0_ns = 7.7730894014634515
read_held0_mv = 799.999985731198
read_q0_mv = 49.791124546832876
read_held1_mv = 796.466443176426
read_q1_mv = 799.9999990371992
halfselect_qb_mv = 115.99371961102116
halfselect_duty_max = 0.9579787226393819
halfselect_held1_mv = 796.4664431797316
snm0_mv = 377.30012402835683
snm1_mv = 100.78595798000757
leak_q1_pa = 0.014700697256730955
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.0630029923981934

[fault_snm1_mv]
tt = 156.92563578713273
ss = 198.9488036974581
ff = 107.78792746049643
sf = 212.35328778628727
fs = 11.391133581436321
