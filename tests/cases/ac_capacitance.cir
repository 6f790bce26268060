* small-signal capacitances of one device, for the table lookup test
{library}
.temp {temp}

* GATE DRIVEN
vgg gg 0 dc {vg} ac 1
vdg dg 0 dc {vd}
vbg bg 0 dc {vb}
xg dg gg 0 bg {model} w=4 l={l} nf=2

* DRAIN DRIVEN
vgd gd 0 dc {vg}
vdd dd 0 dc {vd} ac 1
vbd bd 0 dc {vb}
xd dd gd 0 bd {model} w=4 l={l} nf=2

* SOURCE DRIVEN
vgs gs 0 dc {vg}
vds ds 0 dc {vd}
vbs bs 0 dc {vb}
vss ss 0 dc 0 ac 1
xs ds gs ss bs {model} w=4 l={l} nf=2

.control
ac lin 1 {frequency} {frequency}
print imag(i(vgg)) imag(i(vgd)) imag(i(vgs)) imag(i(vdd))
quit
.endc
.end
