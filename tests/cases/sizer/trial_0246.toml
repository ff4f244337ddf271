# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 246
batch = 15
seed = 1
tier = 2
area_um2 = 7.0875
width_nm = 5670
height_nm = 1250
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 185
l2 = 260
l3 = 260
l4 = 345
l5 = 195
w3 = 810
w5 = 1050

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 436.43377408450783
misses = 0
mean = 456.6547338013302
sigma = 9.133189029547479

[screen.rows."hold_snm1@ss"]
worst = 216.77678952072097
misses = 0
mean = 237.24660607502062
sigma = 9.284350130684961

[screen.rows."read_held0@ss"]
worst = 799.999603269821
misses = 0
mean = 799.9997514538403
sigma = 6.682610572937961e-05

[screen.rows."read_held1@ss"]
worst = 799.628610132385
misses = 0
mean = 799.7474525164464
sigma = 0.05641398642143175

[screen.rows."write_t0@ss"]
worst = 0.8242051725358781
misses = 0
mean = 0.6393016908691317
sigma = 0.08354440704217159

[screen.rows."write_t1@ss"]
worst = 0.7709809998322044
misses = 0
mean = 0.7391904148625509
sigma = 0.01962969178307777

[screen.rows."halfselect_held1@ss"]
worst = 799.6286101856397
misses = 0
mean = 799.7474525501008
sigma = 0.05641398613770721

[screen.rows."halfselect_duty@ss"]
worst = 0.9983606552705169
misses = 0
mean = 0.9991689460196843
sigma = 0.0003262465912081781
edge = 0.9981902062460598

[screen.rows."write_read_16x2@ss"]
worst = 415.8618647115602
misses = 0
mean = 416.67232891902484
sigma = 0.3785681201319679
read0_ns_mean = 6.840340697976534
read0_ns_sigma = 3.2377596776254034
edge = 16.553619730852745

[violations]
hold_snm0 = -3.2441956286705986
hold_snm1 = -0.609872084605943
read_held0 = -7.999969792113766
read_held1 = -7.977433974467271
write_t0 = -0.982395925214291
write_t1 = -0.9840694415636829
halfselect_held1 = -7.977433974487488
halfselect_duty = -0.6416892138719554
write_read_16x2 = -2.9794623464268786

[nominal]

[nominal.tt]
write0_ns = 0.4436579624411987
write0_margin_mv = 418.27568809545187
write0_held_mv = 799.9997523491635
write1_ns = 0.6413427915835257
write1_margin_mv = 425.70878053759367
write1_held_mv = 799.8883732227335
margin_mv = 418.27568809545187
read0_ns = 3.687066429268299
read_held0_mv = 799.9997523569956
read_q0_mv = 52.549508425238734
read_held1_mv = 799.8883731737621
read_q1_mv = 799.9999696057647
halfselect_qb_mv = 77.65569142512082
halfselect_duty_max = 0.9992752308025956
halfselect_held1_mv = 799.8883731905994
snm0_mv = 469.51062269917804
snm1_mv = 229.98515587047834
leak_q1_pa = 0.03525413468097316
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.1426031344437417

[nominal.ss]
write0_ns = 0.6186201053747435
write0_margin_mv = 416.67385251363356
write0_held_mv = 799.9997394552482
write1_ns = 0.7337870131298416
write1_margin_mv = 424.89308337003075
write1_held_mv = 799.7764119341751
margin_mv = 416.67385251363356
read0_ns = 5.445779183406998
read_held0_mv = 799.9997394647443
read_q0_mv = 51.60632006229982
read_held1_mv = 799.7764118884779
read_q1_mv = 799.9999527065742
halfselect_qb_mv = 77.41874822594386
halfselect_duty_max = 0.9993343679234385
halfselect_held1_mv = 799.776411918257
snm0_mv = 456.0219435091376
snm1_mv = 238.72099475746168
leak_q1_pa = 0.02243799764045651
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.403009126037984

[nominal.ff]
write0_ns = 0.33146788199910304
write0_margin_mv = 418.27318999489745
write0_held_mv = 799.9997442734193
write1_ns = 0.5940929322717778
write1_margin_mv = 411.5755985170698
write1_held_mv = 799.8265733621154
margin_mv = 411.5755985170698
read0_ns = 2.6015622785406265
read_held0_mv = 799.9997442805328
read_q0_mv = 53.30278137610271
read_held1_mv = 799.8265733369502
read_q1_mv = 799.999978223409
halfselect_qb_mv = 78.50652903194782
halfselect_duty_max = 0.9985456876456738
halfselect_held1_mv = 799.8265733505431
snm0_mv = 473.6314893399786
snm1_mv = 208.02605103434786
leak_q1_pa = 0.05957149600227525
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.18748211009765364

[nominal.sf]
write0_ns = 0.2520610589625498
write0_margin_mv = 418.2946844633467
write0_held_mv = 799.9969791293544
write1_ns = 0.5778691811370749
write1_margin_mv = 424.6552366142975
write1_held_mv = 799.9729627196501
margin_mv = 418.2946844633467
read0_ns = 1.917878057714404
read_held0_mv = 799.9969792113766
read_q0_mv = 42.98023759755979
read_held1_mv = 799.9729620236703
read_q1_mv = 799.9992040578239
halfselect_qb_mv = 77.68793590101257
halfselect_duty_max = 0.9987543830648065
halfselect_held1_mv = 799.9729625873211
snm0_mv = 384.4195628670599
snm1_mv = 199.76194810407563
leak_q1_pa = 0.21464167249130028
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3980311959855088

[nominal.fs]
write0_ns = 0.8802037392854469
write0_margin_mv = 411.51801244172486
write0_held_mv = 799.9999798030154
write1_ns = 0.7965279218158514
write1_margin_mv = 397.94623464268784
write1_held_mv = 797.7433979303175
margin_mv = 397.94623464268784
read0_ns = 8.821010606948477
read_held0_mv = 799.9999798034628
read_q0_mv = 50.00937903635506
read_held1_mv = 797.743397446727
read_q1_mv = 799.9999981542718
halfselect_qb_mv = 91.23408951563465
halfselect_duty_max = 0.9760689213871956
halfselect_held1_mv = 797.7433974487487
snm0_mv = 424.2170845265435
snm1_mv = 120.9872084605943
leak_q1_pa = 0.015138498093980601
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.06487952299880304

[fault_snm1_mv]
tt = 173.08992234240276
ss = 200.98681760167077
ff = 135.1495889281834
sf = 194.2057812083851
fs = 41.15875844774907
