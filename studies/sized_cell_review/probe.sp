* probe : device names
Xdut iref vcasc vcasco iout1 iout2 iout3 iout4 iramp 0$PORT rampsink
Xbias iref vcasc vcasco bias_standin
Vout1 iout1 0 0.5
Vout2 iout2 0 0.5
Vout3 iout3 0 0.5
Vout4 iout4 0 0.5
Vramp iramp 0 0.65
.control
op
show m.xdut.xrcasc.msky130_fd_pr__nfet_01v8_lvt : vds vgs vdsat vth id gm gds cgg
print v(iref) v(vcasco) v(xdut.reference_drain) v(xdut.output_drain1) v(xdut.sink)
.endc
.end
