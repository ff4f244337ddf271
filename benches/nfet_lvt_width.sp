* On-current of nfet_01v8_lvt at L = 0.15 um against its width, at fs and -40 C
* (gate and drain at 0.8 V): the narrow-width effect that sets the driver's strips.
* Run after replacing $PDK_ROOT with its value; benches/nfet_lvt_width.txt is its output.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.option gmin=1e-15
.temp -40
Vd d 0 0.8
Vg g 0 0.8
Xw060 d060 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15
Vw060 d d060 0
Xw070 d070 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15
Vw070 d d070 0
Xw080 d080 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15
Vw080 d d080 0
Xw0835 d0835 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.835 l=0.15
Vw0835 d d0835 0
.control
op
echo "w_um on_current_a"
echo "0.600 $&i(vw060)"
echo "0.700 $&i(vw070)"
echo "0.800 $&i(vw080)"
echo "0.835 $&i(vw0835)"
.endc
.end
