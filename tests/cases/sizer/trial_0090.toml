# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 90
batch = 5
seed = 1
tier = 2
area_um2 = 6.181100000000001
width_nm = 5470
height_nm = 1130
deck = 2
place = 0
refused = "tier 3 screen: write_t0@ss: 3 of 24 copies miss; write_read_16x2@ss: 3 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 595
l1 = 305
l2 = 260
l3 = 215
l4 = 285
l5 = 210
w3 = 900
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 433.8989126082428
misses = 0
mean = 457.39922108657044
sigma = 11.157694107469638

[screen.rows."hold_snm1@ss"]
worst = 219.52258464575587
misses = 0
mean = 229.6141955137312
sigma = 6.149420065766184

[screen.rows."read_held0@ss"]
worst = 799.999497779596
misses = 0
mean = 799.9996851394282
sigma = 8.191324829084286e-05

[screen.rows."read_held1@ss"]
worst = 799.4502832141752
misses = 0
mean = 799.6595892769157
sigma = 0.08232871666534218

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 3
mean = 12.591228898370137
sigma = 32.97579516533059

[screen.rows."write_t1@ss"]
worst = 0.7468408114832954
misses = 0
mean = 0.691916586702637
sigma = 0.033179766234746236

[screen.rows."halfselect_held1@ss"]
worst = 799.4502832785093
misses = 0
mean = 799.6595893378344
sigma = 0.0823287066486842

[screen.rows."halfselect_duty@ss"]
worst = 0.9984415583312511
misses = 0
mean = 0.9989432709213967
sigma = 0.00028864623320551207
edge = 0.9980773322217802

[screen.rows."write_read_16x2@ss"]
worst = -72.26699185321101
misses = 3
mean = 355.660964346018
sigma = 154.63200530389585

[violations]
hold_snm0 = -3.0828017028054346
hold_snm1 = -0.5676925129255842
read_held0 = -7.999957489356756
read_held1 = -7.974202557180538
write_t0 = -0.9907123396351061
write_t1 = -0.9848410118480689
halfselect_held1 = -7.974202557316375
halfselect_duty = -0.6043201563358302
write_read_16x2 = -2.957264495881365

[nominal]

[nominal.tt]
write0_ns = 0.2598143729382212
write0_margin_mv = 417.76441123875304
write0_held_mv = 799.9997245650712
write1_ns = 0.6291771156265753
write1_margin_mv = 426.21621962116086
write1_held_mv = 799.8524692453216
margin_mv = 417.76441123875304
read0_ns = 1.8025216086291636
read_held0_mv = 799.9997245835186
read_q0_mv = 76.36393421494591
read_held1_mv = 799.8524691303566
read_q1_mv = 799.9998649574894
halfselect_qb_mv = 79.62794384057976
halfselect_duty_max = 0.999080166220665
halfselect_held1_mv = 799.8524692114119
snm0_mv = 478.2960825381281
snm1_mv = 224.87069061928804
leak_q1_pa = 0.289032897433709
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 9.36769254312034

[nominal.ss]
write0_ns = 0.38717745016587024
write0_margin_mv = 417.19905001982363
write0_held_mv = 799.9997078113511
write1_ns = 0.7134815116438773
write1_margin_mv = 425.8203585358314
write1_held_mv = 799.6653818015155
margin_mv = 417.19905001982363
read0_ns = 8.475452149466562
read_held0_mv = 799.9997078278863
read_q0_mv = 62.68054107760079
read_held1_mv = 799.6653818916816
read_q1_mv = 799.9998890486927
halfselect_qb_mv = 79.42625669813734
halfselect_duty_max = 0.9988994859158993
halfselect_held1_mv = 799.665381963462
snm0_mv = 459.3164793471052
snm1_mv = 229.60921327610825
leak_q1_pa = 0.09064644402659844
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 13.751309677383668

[nominal.ff]
write0_ns = 0.1831518478097376
write0_margin_mv = 416.6439011137604
write0_held_mv = 799.9997165543429
write1_ns = 0.5735428276457668
write1_margin_mv = 409.9119590599476
write1_held_mv = 799.821458491547
margin_mv = 409.9119590599476
read0_ns = 1.3211288438693032
read_held0_mv = 799.9997165754481
read_q0_mv = 89.04641020885542
read_held1_mv = 799.8214583648787
read_q1_mv = 799.9998197062955
halfselect_qb_mv = 80.58502717391309
halfselect_duty_max = 0.9985734261572361
halfselect_held1_mv = 799.821458467704
snm0_mv = 488.85057379208644
snm1_mv = 209.11986382394758
leak_q1_pa = 0.922668837084084
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 2.903803196267984

[nominal.sf]
write0_ns = 0.1503931164850858
write0_margin_mv = 417.42402319399014
write0_held_mv = 799.9957488224843
write1_ns = 0.543302264326627
write1_margin_mv = 425.29002572358
write1_held_mv = 799.9645549940545
margin_mv = 417.42402319399014
read0_ns = 2.4721310420996048
read_held0_mv = 799.9957489356756
read_q0_mv = 41.569172439331005
read_held1_mv = 799.9645528331158
read_q1_mv = 799.997429726877
halfselect_qb_mv = 79.61748041330766
halfselect_duty_max = 0.9978587524965405
halfselect_held1_mv = 799.9645545848422
snm0_mv = 368.2801702805435
snm1_mv = 186.00038847077602
leak_q1_pa = 1.460710234972423
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.7087388719350964

[nominal.fs]
write0_ns = 0.46438301824469796
write0_margin_mv = 413.9876459617077
write0_held_mv = 799.9999815383793
write1_ns = 0.7579494075965556
write1_margin_mv = 395.7264495881365
write1_held_mv = 797.4202557249786
margin_mv = 395.7264495881365
read0_ns = 2.9077478844109095
read_held0_mv = 799.9999815389342
read_q0_mv = 60.568516434328615
read_held1_mv = 797.4202557180538
read_q1_mv = 799.999991765811
halfselect_qb_mv = 95.83842128216317
halfselect_duty_max = 0.9723320156335831
halfselect_held1_mv = 797.4202557316376
snm0_mv = 450.42143306111495
snm1_mv = 116.76925129255842
leak_q1_pa = 0.06719995327356837
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.2880008893130925

[fault_snm1_mv]
tt = 188.12497068412526
ss = 208.53214822704322
ff = 153.91028904578883
sf = 183.66565539855907
fs = 48.614327270878974
