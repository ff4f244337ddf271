# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 134
batch = 8
seed = 1
tier = 2
area_um2 = 5.9777000000000005
width_nm = 5290
height_nm = 1130
deck = 1
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 185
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
worst = 443.9430684109489
misses = 0
mean = 459.73074710684403
sigma = 8.760880540706006

[screen.rows."hold_snm1@ss"]
worst = 223.69608297902576
misses = 0
mean = 240.20316808429874
sigma = 8.549279192970413

[screen.rows."read_held0@ss"]
worst = 799.9996926999128
misses = 0
mean = 799.9998078912794
sigma = 5.203334220884969e-05

[screen.rows."read_held1@ss"]
worst = 799.2404249277095
misses = 0
mean = 799.5462784695462
sigma = 0.11930434396658482

[screen.rows."write_t0@ss"]
worst = 0.4741775418163954
misses = 0
mean = 0.4060169556271232
sigma = 0.029517447236959128

[screen.rows."write_t1@ss"]
worst = 0.7554699091355985
misses = 0
mean = 0.7051698599182613
sigma = 0.02333592211282673

[screen.rows."halfselect_held1@ss"]
worst = 799.2404249515012
misses = 0
mean = 799.5462784958528
sigma = 0.11930434392924691

[screen.rows."halfselect_duty@ss"]
worst = 0.9965612096711993
misses = 0
mean = 0.9979511876202499
sigma = 0.0006179832525029455
edge = 0.9960972378627411

[screen.rows."write_read_16x2@ss"]
worst = 153.94504368475424
misses = 0
mean = 392.2128621342432
sigma = 72.09906971786502
read0_ns_mean = 8.152993038645699
read0_ns_sigma = 9.750093290655984
edge = 37.40327291061365

[violations]
hold_snm0 = -3.2972807356060416
hold_snm1 = -0.25762662404955333
read_held0 = -7.999972280530044
read_held1 = -7.953658591638023
write_t0 = -0.9901118703875283
write_t1 = -0.9849441612077761
halfselect_held1 = -7.953658595458233
halfselect_duty = -0.15070354281365828
write_read_16x2 = -2.951333049891846

[nominal]

[nominal.tt]
write0_ns = 0.2694434894268145
write0_margin_mv = 417.0557824985894
write0_held_mv = 799.9998295424077
write1_ns = 0.6216083285673477
write1_margin_mv = 426.62540132329275
write1_held_mv = 799.8056422847379
margin_mv = 417.0557824985894
read0_ns = 1.852767114013517
read_held0_mv = 799.9998295526491
read_q0_mv = 74.7353942566682
read_held1_mv = 799.8056422220549
read_q1_mv = 799.9999123099502
halfselect_qb_mv = 79.76377952755911
halfselect_duty_max = 0.9985940242186189
halfselect_held1_mv = 799.805642269756
snm0_mv = 471.46017649002965
snm1_mv = 219.66877609797064
leak_q1_pa = 0.2395776719371634
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 7.764334253930105

[nominal.ss]
write0_ns = 0.4001410432187651
write0_margin_mv = 416.4242540482986
write0_held_mv = 799.999822454599
write1_ns = 0.7120453106735596
write1_margin_mv = 426.385209033448
write1_held_mv = 799.5557201227525
margin_mv = 416.4242540482986
read0_ns = 3.817895972576167
read_held0_mv = 799.9998224660208
read_q0_mv = 70.3276272530028
read_held1_mv = 799.5557200156712
read_q1_mv = 799.9999569876701
halfselect_qb_mv = 79.8624701670645
halfselect_duty_max = 0.99808978009969
halfselect_held1_mv = 799.5557200389383
snm0_mv = 461.11694756444507
snm1_mv = 239.7528497968867
leak_q1_pa = 0.04571776984763076
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.933570113128124

[nominal.ff]
write0_ns = 0.19234630224485372
write0_margin_mv = 415.6097955460525
write0_held_mv = 799.999816334431
write1_ns = 0.5644947307014405
write1_margin_mv = 409.53363269672707
write1_held_mv = 799.7615855557542
margin_mv = 409.53363269672707
read0_ns = 1.2875534416847643
read_held0_mv = 799.9998163448914
read_q0_mv = 80.54954161084562
read_held1_mv = 799.761585441783
read_q1_mv = 799.9997996138795
halfselect_qb_mv = 80.9997655046118
halfselect_duty_max = 0.9969492983072996
halfselect_held1_mv = 799.7615855439436
snm0_mv = 475.04845319255395
snm1_mv = 188.47154321699543
leak_q1_pa = 1.310075528962451
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 4.123041068966929

[nominal.sf]
write0_ns = 0.1576073006035834
write0_margin_mv = 415.34402945064585
write0_held_mv = 799.9972280032423
write1_ns = 0.5487824955671385
write1_margin_mv = 425.7010142058588
write1_held_mv = 799.9573422981758
margin_mv = 415.34402945064585
read0_ns = 1.3331377312088222
read_held0_mv = 799.9972280530044
read_q0_mv = 35.61807593201474
read_held1_mv = 799.9573400760991
read_q1_mv = 799.9969505240039
halfselect_qb_mv = 79.4115047289124
halfselect_duty_max = 0.9982738131657243
halfselect_held1_mv = 799.9573419007488
snm0_mv = 389.7280735606042
snm1_mv = 193.67301324130503
leak_q1_pa = 2.2338231524948737
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.142398308248795

[nominal.fs]
write0_ns = 0.4944064806235797
write0_margin_mv = 412.8675647983332
write0_held_mv = 799.999988552925
write1_ns = 0.7527919396111997
write1_margin_mv = 395.13330498918464
write1_held_mv = 795.3658591638822
margin_mv = 395.13330498918464
read0_ns = 3.7995407394181484
read_held0_mv = 799.9999885533625
read_q0_mv = 72.95641653613295
read_held1_mv = 795.3658591638023
read_q1_mv = 799.9999967618794
halfselect_qb_mv = 183.4954268292684
halfselect_duty_max = 0.9269703542813659
halfselect_held1_mv = 795.3658595458232
snm0_mv = 404.90654719296253
snm1_mv = 85.76266240495534
leak_q1_pa = 0.038838723903644734
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.16645230359758229

[fault_snm1_mv]
tt = 183.24095014045326
ss = 214.13368206094623
ff = 145.13438272918077
sf = 191.5206099622488
fs = 30.851254154653255
