# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 169
batch = 10
seed = 1
tier = 2
area_um2 = 5.927250000000001
width_nm = 5645
height_nm = 1050
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 150
l3 = 260
l4 = 190
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.6451794535175
misses = 0
mean = 461.71640009149456
sigma = 9.456213402860195

[screen.rows."hold_snm1@ss"]
worst = 204.24916065249428
misses = 0
mean = 228.34544334602464
sigma = 9.33852343673138

[screen.rows."read_held0@ss"]
worst = 799.9996644539034
misses = 0
mean = 799.9998127889459
sigma = 5.907125773925494e-05

[screen.rows."read_held1@ss"]
worst = 799.0728255827811
misses = 0
mean = 799.4225175118135
sigma = 0.16285012065374838

[screen.rows."write_t0@ss"]
worst = 1.5454832781967305
misses = 0
mean = 0.9211664425249106
sigma = 0.27838079509230185

[screen.rows."write_t1@ss"]
worst = 0.8676175347380024
misses = 0
mean = 0.7865065903658692
sigma = 0.04593465001291344

[screen.rows."halfselect_held1@ss"]
worst = 799.0728256576634
misses = 0
mean = 799.4225175575394
sigma = 0.16285011987964898

[screen.rows."halfselect_duty@ss"]
worst = 0.9956568945199251
misses = 0
mean = 0.9982040240429342
sigma = 0.000792638929044331
edge = 0.9958261072558012

[screen.rows."write_read_16x2@ss"]
worst = 155.66821191071813
misses = 0
mean = 402.90025397296887
sigma = 52.66709570071844
read0_ns_mean = 10.1774931318414
read0_ns_sigma = 7.026061190712064
edge = 31.255676703977592

[violations]
hold_snm0 = -3.1142302614952047
hold_snm1 = -0.4698386994524627
read_held0 = -7.9999566790522785
read_held1 = -7.9639200713567595
write_t0 = -0.9703899006634458
write_t1 = -0.9821741991952081
halfselect_held1 = -7.963920071448616
halfselect_duty = -0.5220256344825025
write_read_16x2 = -2.9640126116958574

[nominal]

[nominal.tt]
write0_ns = 0.5276438233778507
write0_margin_mv = 415.49815425234374
write0_held_mv = 799.9997397260804
write1_ns = 0.6437369859087454
write1_margin_mv = 427.09259671104917
write1_held_mv = 799.813604423573
margin_mv = 415.49815425234374
read0_ns = 3.847474395256384
read_held0_mv = 799.9997397334081
read_q0_mv = 48.731465875474555
read_held1_mv = 799.8136043998204
read_q1_mv = 799.9999695092904
halfselect_qb_mv = 91.93004212517201
halfselect_duty_max = 0.9988918984308839
halfselect_held1_mv = 799.8136044235155
snm0_mv = 466.890262176848
snm1_mv = 224.31188673494788
leak_q1_pa = 0.03528167341615429
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 1.1434796053186405

[nominal.ss]
write0_ns = 0.8487413982834049
write0_margin_mv = 413.82401789629483
write0_held_mv = 799.9998015493112
write1_ns = 0.7604686201311068
write1_margin_mv = 426.53185849069973
write1_held_mv = 799.5086277228851
margin_mv = 413.82401789629483
read0_ns = 6.906645063699912
read_held0_mv = 799.9998015544136
read_q0_mv = 41.311601489503616
read_held1_mv = 799.5086275018283
read_q1_mv = 799.9999521727542
halfselect_qb_mv = 89.70145445266657
halfselect_duty_max = 0.9984177211299539
halfselect_held1_mv = 799.5086275377822
snm0_mv = 460.7414068728103
snm1_mv = 230.63853060863912
leak_q1_pa = 0.022559428283774885
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 3.422269736842105

[nominal.ff]
write0_ns = 0.35364664176742444
write0_margin_mv = 415.53016801702097
write0_held_mv = 799.999636485426
write1_ns = 0.589200628251831
write1_margin_mv = 410.6271709991404
write1_held_mv = 799.8020343545941
margin_mv = 410.6271709991404
read0_ns = 2.4111591761446363
read_held0_mv = 799.9996364978501
read_q0_mv = 59.01737348545716
read_held1_mv = 799.8020343400547
read_q1_mv = 799.9999782002221
halfselect_qb_mv = 95.94519916080176
halfselect_duty_max = 0.9984242422506213
halfselect_held1_mv = 799.8020343592955
snm0_mv = 468.7355234194288
snm1_mv = 207.93251886623918
leak_q1_pa = 0.05920372699030896
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.18632670999724293

[nominal.sf]
write0_ns = 0.24839751326567416
write0_margin_mv = 415.4716509847158
write0_held_mv = 799.9956677862248
write1_ns = 0.5638501370785463
write1_margin_mv = 426.5012863723425
write1_held_mv = 799.965268936399
margin_mv = 415.4716509847158
read0_ns = 2.095516209785771
read_held0_mv = 799.9956679052278
read_q0_mv = 42.524138216140585
read_held1_mv = 799.9652685851647
read_q1_mv = 799.9992037627653
halfselect_qb_mv = 91.99412776367589
halfselect_duty_max = 0.9978021970018744
halfselect_held1_mv = 799.9652693823525
snm0_mv = 371.42302614952047
snm1_mv = 199.644717737272
leak_q1_pa = 0.21469111211036562
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.3981248778589058

[nominal.fs]
write0_ns = 1.4805049668277057
write0_margin_mv = 406.49339256013906
write0_held_mv = 799.9999844323107
write1_ns = 0.8912900402395962
write1_margin_mv = 396.4012611695857
write1_held_mv = 796.3920026074322
margin_mv = 396.4012611695857
read0_ns = 11.354476823695478
read_held0_mv = 799.9999844324487
read_q0_mv = 35.88468326802402
read_held1_mv = 796.392007135676
read_q1_mv = 799.9999980762109
halfselect_qb_mv = 118.82980352130654
halfselect_duty_max = 0.9641025634482503
halfselect_held1_mv = 796.3920071448616
snm0_mv = 424.3581703811639
snm1_mv = 106.98386994524627
leak_q1_pa = 0.014350716795452634
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.061503076036652234

[fault_snm1_mv]
tt = 131.73455456318655
ss = 166.5468622170359
ff = 90.19061255181252
sf = 189.7855528964527
fs = 1.964965216719139e-07
