* egal work reference: a 15-stage ring of ASAP7 RVT inverters, 24 ns at a 1 ps maximum step
* The CI's CPU gate times this deck in the same run as the benches to tell the machine's speed
* (egal/work.py, docs/notes/ci-cpu-work-gate.md). It is fixed: a change to it changes its counts and its
* time, and then REF_COUNTS and REF_CPU_S in egal/work.py must be measured again. Like the benches it is
* BSIM-CMG device evaluation through OSDI at one thread (.spiceinit of egal.spice.write_spiceinit), so its
* CPU moves with the machine and its load as theirs do. egal.work.reference writes the kit's root for
* @PDK_ROOT@. Not a block of the design: each stage is one 3-fin inverter with its junction areas and
* 0.3 fF of wire on its output; the ring starts from one stage's input low and the next one's high.
.include @PDK_ROOT@/asap7/models/ngspice/7nm_TT.pm
.temp 25
.subckt refinv a y vdd vss
Nmp y a vdd vdd pmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmn y a vss vss nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Cw y vss 0.3f
.ends refinv
Vdd vdd 0 0.7
x1 n1 n2 vdd 0 refinv
x2 n2 n3 vdd 0 refinv
x3 n3 n4 vdd 0 refinv
x4 n4 n5 vdd 0 refinv
x5 n5 n6 vdd 0 refinv
x6 n6 n7 vdd 0 refinv
x7 n7 n8 vdd 0 refinv
x8 n8 n9 vdd 0 refinv
x9 n9 n10 vdd 0 refinv
x10 n10 n11 vdd 0 refinv
x11 n11 n12 vdd 0 refinv
x12 n12 n13 vdd 0 refinv
x13 n13 n14 vdd 0 refinv
x14 n14 n15 vdd 0 refinv
x15 n15 n1 vdd 0 refinv
.ic v(n1)=0 v(n2)=0.7
.options method=trap reltol=1e-3 abstol=1e-10
.save v(n1)
.control
tran 1p 24n 0 1p uic
* the ring's period (some 180 ps): a check that the ring ran
meas tran tp trig v(n1) val=0.35 rise=10 targ v(n1) val=0.35 rise=11
echo @@egal-work-count end
rusage equations originalnz totiter traniter tranpoints accept rejected
inventory
.endc
.end
