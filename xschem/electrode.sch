v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ELECTRODE} -360 -240 0 0 0.4 0.4 {}
T {Series resistance and double layer. The noisy parameter switches the
resistors' thermal noise on, so the noise testbench can give the
amplifier's noise alone and with the electrode.} -360 -200 0 0 0.2 0.2 {}
N 0 -50 0 -30 {lab=site}
N 0 30 0 50 {lab=layer}
C {res.sym} 0 0 0 0 {name=rseries
value="10k noisy=\{noisy\}"
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=site}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=layer}
N 240 -50 240 -30 {lab=layer}
N 240 30 240 50 {lab=pin}
C {capa.sym} 240 0 0 0 {name=cdouble
value=10n
footprint=1206
device="ceramic capacitor"
m=1}
C {lab_pin.sym} 240 -50 0 1 {name=l3 lab=layer}
C {lab_pin.sym} 240 50 0 1 {name=l4 lab=pin}
N 400 -50 400 -30 {lab=layer}
N 400 30 400 50 {lab=pin}
C {res.sym} 400 0 0 0 {name=rdouble
value="10meg noisy=\{noisy\}"
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 400 -50 0 1 {name=l5 lab=layer}
C {lab_pin.sym} 400 50 0 1 {name=l6 lab=pin}
C {iopin.sym} -320 -100 0 1 {name=p1 lab=site}
C {iopin.sym} -320 -70 0 1 {name=p2 lab=pin}
