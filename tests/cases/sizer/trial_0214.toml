# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 214
batch = 13
seed = 1
tier = 2
area_um2 = 6.7562500000000005
width_nm = 5405
height_nm = 1250
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 200
l2 = 275
l3 = 205
l4 = 345
l5 = 195
w3 = 445
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 423.45754724910364
misses = 0
mean = 441.9920619271905
sigma = 8.569079028742742

[screen.rows."hold_snm1@ss"]
worst = 235.5611015788421
misses = 0
mean = 258.321954476527
sigma = 8.824252391921837

[screen.rows."read_held0@ss"]
worst = 799.999562463762
misses = 0
mean = 799.9997216140038
sigma = 7.339141741372033e-05

[screen.rows."read_held1@ss"]
worst = 799.6730738342759
misses = 0
mean = 799.774966159433
sigma = 0.04851674902423987

[screen.rows."write_t0@ss"]
worst = 0.7372318058590537
misses = 0
mean = 0.5954190567343758
sigma = 0.06500588397287631

[screen.rows."write_t1@ss"]
worst = 0.7474535783147047
misses = 0
mean = 0.7172071652777513
sigma = 0.019773080568338004

[screen.rows."halfselect_held1@ss"]
worst = 799.6730738576177
misses = 0
mean = 799.7749661738186
sigma = 0.04851674844575034

[screen.rows."halfselect_duty@ss"]
worst = 0.9992216685786843
misses = 0
mean = 0.9996959497608865
sigma = 0.00023246075620098622
edge = 0.9989985674922836

[screen.rows."write_read_16x2@ss"]
worst = 415.77061942826975
misses = 0
mean = 416.57960448479315
sigma = 0.3711058711463345
read0_ns_mean = 5.647135333071717
read0_ns_sigma = 2.037670447852988
edge = 11.760146676630681

[violations]
hold_snm0 = -3.1505366593330666
hold_snm1 = -0.6666783596361047
read_held0 = -7.999967107284987
read_held1 = -7.978772189378543
write_t0 = -0.9839284686600105
write_t1 = -0.9848790203339814
halfselect_held1 = -7.978772189384601
halfselect_duty = -0.6839966652393337
write_read_16x2 = -2.9852145040855134

[nominal]

[nominal.tt]
write0_ns = 0.41380690965671185
write0_margin_mv = 418.12056072946183
write0_held_mv = 799.9997268664089
write1_ns = 0.6292891559188831
write1_margin_mv = 423.33053351323855
write1_held_mv = 799.8979502768893
margin_mv = 418.12056072946183
read0_ns = 3.6009938632567753
read_held0_mv = 799.9997268742188
read_q0_mv = 50.98658904993071
read_held1_mv = 799.8979502524162
read_q1_mv = 799.9999839438668
halfselect_qb_mv = 77.72521434138743
halfselect_duty_max = 0.9996760077774525
halfselect_held1_mv = 799.8979502610183
snm0_mv = 445.10778365856515
snm1_mv = 245.91180470398325
leak_q1_pa = 0.03293251789602622
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.0674034489662496

[nominal.ss]
write0_ns = 0.5837534430593205
write0_margin_mv = 416.5859566213451
write0_held_mv = 799.9997086656163
write1_ns = 0.7103523068687849
write1_margin_mv = 422.34736520865346
write1_held_mv = 799.7997607551415
margin_mv = 416.5859566213451
read0_ns = 4.778665151632694
read_held0_mv = 799.9997086753286
read_q0_mv = 49.11993195629944
read_held1_mv = 799.7997608351845
read_q1_mv = 799.9999743813155
halfselect_qb_mv = 77.42212221967443
halfselect_duty_max = 0.9998043812811375
halfselect_held1_mv = 799.7997608468103
snm0_mv = 442.0364661492735
snm1_mv = 260.0576447169313
leak_q1_pa = 0.02083424578691595
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 3.160663179709859

[nominal.ff]
write0_ns = 0.3042226428959456
write0_margin_mv = 418.1119855286888
write0_held_mv = 799.9997217044303
write1_ns = 0.5849686018098339
write1_margin_mv = 411.1165614999025
write1_held_mv = 799.8329396963231
margin_mv = 411.1165614999025
read0_ns = 2.571246452086882
read_held0_mv = 799.9997217117945
read_q0_mv = 52.427231924043085
read_held1_mv = 799.8329396822704
read_q1_mv = 799.9999886505458
halfselect_qb_mv = 78.56677204231414
halfselect_duty_max = 0.9989114161580801
halfselect_held1_mv = 799.8329396881797
snm0_mv = 438.36899980164793
snm1_mv = 217.10452057581375
leak_q1_pa = 0.05652834970948373
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.17790575787603083

[nominal.sf]
write0_ns = 0.23842336495546945
write0_margin_mv = 418.4345303342596
write0_held_mv = 799.9967106568436
write1_ns = 0.5684782354793185
write1_margin_mv = 422.13210964450775
write1_held_mv = 799.9753964432325
margin_mv = 418.4345303342596
read0_ns = 1.7085093663623212
read_held0_mv = 799.9967107284987
read_q0_mv = 38.76894894695532
read_held1_mv = 799.9753959454627
read_q1_mv = 799.9995491620405
halfselect_qb_mv = 77.81435692020425
halfselect_duty_max = 0.9994472824037075
halfselect_held1_mv = 799.9753962198258
snm0_mv = 380.3301490930334
snm1_mv = 223.5663004646245
leak_q1_pa = 0.17050662097506386
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.3161871589868635

[nominal.fs]
write0_ns = 0.8035765669994728
write0_margin_mv = 411.54289819258236
write0_held_mv = 799.9999772721378
write1_ns = 0.7560489833009285
write1_margin_mv = 398.52145040855135
write1_held_mv = 797.8772189407409
margin_mv = 398.52145040855135
read0_ns = 7.984060071990427
read_held0_mv = 799.9999772725021
read_q0_mv = 47.3864258965242
read_held1_mv = 797.8772189378543
read_q1_mv = 799.9999989914337
halfselect_qb_mv = 89.55912942989221
halfselect_duty_max = 0.9802996665239334
halfselect_held1_mv = 797.87721893846
snm0_mv = 375.05366593330666
snm1_mv = 126.66783596361047
leak_q1_pa = 0.015535316089110296
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06657993048714755

[fault_snm1_mv]
tt = 176.14467527153383
ss = 209.53660366555977
ff = 135.7137624731777
sf = 215.35930888383396
fs = 43.812448998417175
