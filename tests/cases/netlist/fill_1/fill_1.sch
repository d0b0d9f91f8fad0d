v {xschem version=3.4.7 file_version=1.2}
C {devices/iopin.sym 0 0 0 0 {name=p1 lab=VPWR
