* gwalior-duo off-chip network: input inductors, chokes, drain tank, lattice balun, bond wires

.param f_design=2.44e9 two_pi=6.283185307

* inductor at q = 10 at the design frequency
.subckt pa_ind a b l=1n
l1 a m {l}
r1 m b {two_pi*f_design*l/10}
.ends pa_ind

* one bond wire, 1 nh and 0.2 ohm, its inductance times scale
.subckt pa_bond a b scale=1
l1 a m {1n*scale}
r1 m b 0.2
.ends pa_bond

* ground return through four down bonds in parallel
.subckt pa_bond_vss a b scale=1
l1 a m {0.25n*scale}
r1 m b 0.05
.ends pa_bond_vss

* chokes, resonating the drain capacitance with the damped drain capacitors;
* the stability benches place them alone
.subckt pa_chokes VBOARD RFOUTP RFOUTN
* with the balun, about 4 pF a drain at 2.44 GHz: 2 pF damped capacitor, cascodes and wiring
xchokep VBOARD RFOUTP pa_ind l=1.182n
xchoken VBOARD RFOUTN pa_ind l=1.182n
.ends pa_chokes

.subckt pa_network INP INN RFINP RFINN RFOUTP RFOUTN VBOARD OUT GND

* shunt capacitor and series inductors match the gates' real part to the 100 ohm source;
* retuned for the neutralising capacitors, the gates' drawn wiring and the input leads
xcin INP INN cap_cmim w=27.5e-6 l=27.5e-6
xlinp INP RFINP pa_ind l=5.25n
xlinn INN RFINN pa_ind l=5.25n

xchokes VBOARD RFOUTP RFOUTN pa_chokes

* lattice balun, 50 ohm load to 55-60 ohm differential with the arms' loss
xbalp RFOUTP BALP pa_ind l=3.765n
xbaln RFOUTN BALN pa_ind l=3.765n
xbalcn RFOUTN OUT cap_cmim w=28.49e-6 l=28.49e-6

* lower on this side to offset the inductor loss, so both drains swing alike
xbalcp RFOUTP GND cap_cmim w=25.62e-6 l=25.62e-6

* dc blocks in the arms, about 10 pF
xblockp BALP OUT cap_cmim w=81.46e-6 l=81.46e-6
xblockn BALN GND cap_cmim w=81.46e-6 l=81.46e-6

* output shunt, 0.5 pF: its capacitor corner offsets the balun's
xcout OUT GND cap_cmim w=18.11e-6 l=18.11e-6

.ends pa_network
