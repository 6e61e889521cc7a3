* Integrator node and reset switch
.subckt ifc_integrator vdd vss vint vr rst_gate

* integrating capacitor
XCint vint vss cap_cmim w=22u l=22u  $ 0.73 pF, 0.80 pF on the node with the comparator, switch, 30 fF cascode drain and wires

* reset switch
* The body is tied to vdd, because at 1.08 V the gate sits only 0.16 V above vr, and with the body on vr
* the switch leaked 0.58 nA into vint at ff, 85 C (0.31 nA on vdd, 0.45 V on the drain).
* The switch is 0.18 um long, because at 0.13 um it leaked 1.2 nA into vint at ff, 85 C and 1.08 V with its gate only 0.16 V above vr.
XMrst vint rst_gate vr vdd sg13_lv_pmos w=23u l=0.18u ng=10 as=5.06p ad=4.37p ps=32.0u pd=26.8u  $ 10 percent wider than with the body on vr, to hold about 220 Ohm at slow against the body effect

* local vr decoupling
XCvr vr vss cap_cmim w=18u l=18u  $ 0.49 pF, supplies the first charge while 200 Ohm times it stays under 0.3 ns

* wire estimates
.ends ifc_integrator
