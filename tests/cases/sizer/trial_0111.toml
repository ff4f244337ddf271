# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 111
batch = 6
seed = 1
tier = 2
area_um2 = 6.6240000000000006
width_nm = 5760
height_nm = 1150
deck = 3
place = 2

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 310
l3 = 275
l4 = 155
l5 = 195
w3 = 810
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 440.5039603785658
misses = 0
mean = 460.77557672012233
sigma = 9.794605445628536

[screen.rows."hold_snm1@ss"]
worst = 198.55728887141373
misses = 0
mean = 222.83511033216737
sigma = 9.331352851335032

[screen.rows."read_held0@ss"]
worst = 799.9995971751462
misses = 0
mean = 799.9997831629876
sigma = 7.10079234940043e-05

[screen.rows."read_held1@ss"]
worst = 798.8778024901109
misses = 0
mean = 799.3192854727436
sigma = 0.20439125023529622

[screen.rows."write_t0@ss"]
worst = 0.8599521704031101
misses = 0
mean = 0.6945885390539885
sigma = 0.07934363525189538

[screen.rows."write_t1@ss"]
worst = 0.888735638333884
misses = 0
mean = 0.8114953505023118
sigma = 0.04534405001698638

[screen.rows."halfselect_held1@ss"]
worst = 798.8778026112492
misses = 0
mean = 799.3192855444895
sigma = 0.20439124744864068

[screen.rows."halfselect_duty@ss"]
worst = 0.9949416341260076
misses = 0
mean = 0.9977203161688522
sigma = 0.0009601449362356373
edge = 0.9948398813601452

[screen.rows."write_read_16x2@ss"]
worst = 418.15658718029306
misses = 0
mean = 418.9955089067153
sigma = 0.39713982536908377
read0_ns_mean = 7.124070763836309
read0_ns_sigma = 3.706493368558242
edge = 18.243550869511036

[violations]
hold_snm0 = -2.962263354575528
hold_snm1 = -0.4799442512950168
read_held0 = -7.999919340272319
read_held1 = -7.962364196408242
write_t0 = -0.9819222200699856
write_t1 = -0.9822915901781135
halfselect_held1 = -7.962364196598674
halfselect_duty = -0.5658137490451332
write_read_16x2 = -2.9710395125762057

[nominal]

[nominal.tt]
write0_ns = 0.48164831341298786
write0_margin_mv = 420.82254524918136
write0_held_mv = 799.9995714844779
write1_ns = 0.637222591003578
write1_margin_mv = 426.9681661761939
write1_held_mv = 799.8312014213689
margin_mv = 420.82254524918136
read0_ns = 3.576456929446664
read_held0_mv = 799.9995714981327
read_q0_mv = 52.74409564205124
read_held1_mv = 799.8312013007281
read_q1_mv = 799.9999633259641
halfselect_qb_mv = 106.19681767507863
halfselect_duty_max = 0.9988370006904006
halfselect_held1_mv = 799.8312013414904
snm0_mv = 462.1017615753058
snm1_mv = 222.59921747048662
leak_q1_pa = 0.03534889395084839
peer_leak_pa = 0.030855851727851213
leak_ratio_q1 = 1.1456139426202148

[nominal.ss]
write0_ns = 0.6756693087595487
write0_margin_mv = 419.0328587719023
write0_held_mv = 799.9997688949129
write1_ns = 0.7893003725565109
write1_margin_mv = 426.31628762950345
write1_held_mv = 799.4282831831741
margin_mv = 419.0328587719023
read0_ns = 5.5224040681567175
read_held0_mv = 799.9997689039018
read_q0_mv = 51.354890370369
read_held1_mv = 799.4282827447494
read_q1_mv = 799.9999434810427
halfselect_qb_mv = 100.76424825174833
halfselect_duty_max = 0.9984538070857525
halfselect_held1_mv = 799.4282828015081
snm0_mv = 459.3859365448356
snm1_mv = 225.2528996962592
leak_q1_pa = 0.022660909607119528
peer_leak_pa = 0.006589780804366896
leak_ratio_q1 = 3.4387956564659428

[nominal.ff]
write0_ns = 0.34351081304633446
write0_margin_mv = 420.9057009208392
write0_held_mv = 799.9989102443587
write1_ns = 0.5694727990584738
write1_margin_mv = 411.2680596226809
write1_held_mv = 799.840874583083
margin_mv = 411.2680596226809
read0_ns = 2.508092627383391
read_held0_mv = 799.9989102758333
read_q0_mv = 53.9921454752983
read_held1_mv = 799.8408745617945
read_q1_mv = 799.9999732505524
halfselect_qb_mv = 116.10112438096509
halfselect_duty_max = 0.9986013462767005
halfselect_held1_mv = 799.8408745967618
snm0_mv = 459.868207615436
snm1_mv = 215.9063636348161
leak_q1_pa = 0.05942232156740957
peer_leak_pa = 0.3177431191422886
leak_ratio_q1 = 0.18701371638766992

[nominal.sf]
write0_ns = 0.28785075654710646
write0_margin_mv = 420.90664537225655
write0_held_mv = 799.9919338051786
write1_ns = 0.5568928392369088
write1_margin_mv = 426.1839572758398
write1_held_mv = 799.9728319019498
margin_mv = 420.90664537225655
read0_ns = 1.9011269357044398
read_held0_mv = 799.9919340272319
read_q0_mv = 43.05432324051428
read_held1_mv = 799.9728315941089
read_q1_mv = 799.9990423429742
halfselect_qb_mv = 106.47959717252164
halfselect_duty_max = 0.9956205310299993
halfselect_held1_mv = 799.9728329115693
snm0_mv = 356.2263354575528
snm1_mv = 195.2419488125171
leak_q1_pa = 0.21471171195164285
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.398163078365726

[nominal.fs]
write0_ns = 0.9038889965007169
write0_margin_mv = 413.95793906880925
write0_held_mv = 799.9999774701046
write1_ns = 0.8854204910943224
write1_margin_mv = 397.10395125762057
write1_held_mv = 796.2364173180454
margin_mv = 397.10395125762057
read0_ns = 8.208712080111397
read_held0_mv = 799.9999774706513
read_q0_mv = 53.18446543600215
read_held1_mv = 796.2364196408241
read_q1_mv = 799.999997673329
halfselect_qb_mv = 130.58581687612218
halfselect_duty_max = 0.9684813749045134
halfselect_held1_mv = 796.2364196598675
snm0_mv = 431.3424877027312
snm1_mv = 107.99442512950168
leak_q1_pa = 0.014698312011951487
peer_leak_pa = 0.2333322337427779
leak_ratio_q1 = 0.06299306262226373

[fault_snm1_mv]
tt = 126.74824150112096
ss = 138.29439019260357
ff = 114.42894682883393
sf = 185.23852946468133
fs = 4.738743937373491e-07
