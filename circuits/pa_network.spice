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
* about 3.9 pF a drain at 2.44 GHz: 2 pF damped capacitor, cascodes and wiring
xchokep VBOARD RFOUTP pa_ind l=1.10n
xchoken VBOARD RFOUTN pa_ind l=1.10n
.ends pa_chokes

.subckt pa_network INP INN RFINP RFINN RFOUTP RFOUTN VBOARD OUT GND

* shunt capacitor and series inductors match the gates' real part to the 100 ohm source;
* retuned for the neutralising capacitors, the gates' drawn wiring and the input leads
xcin INP INN cap_cmim w=27.5e-6 l=27.5e-6
xlinp INP RFINP pa_ind l=5.25n
xlinn INN RFINN pa_ind l=5.25n

xchokes VBOARD RFOUTP RFOUTN pa_chokes

* lattice balun for 60 ohm differential into 50 ohm, dc blocks in the inductor arms
xbalp RFOUTP BALP pa_ind l=4.21n
xblockp BALP OUT cap_cmim w=81.6e-6 l=81.6e-6
xbaln RFOUTN BALN pa_ind l=4.21n
xblockn BALN GND cap_cmim w=81.6e-6 l=81.6e-6
xbalcn RFOUTN OUT cap_cmim w=27.37e-6 l=27.37e-6

* lower on this side to offset the inductor loss, so both drains swing alike
xbalcp RFOUTP GND cap_cmim w=24.45e-6 l=24.45e-6

.ends pa_network
