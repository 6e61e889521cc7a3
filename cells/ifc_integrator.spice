* Integrator node and reset switch
.subckt ifc_integrator vdd vss vint vr rst_gate

* integrating capacitor
XCint vint vss cap_cmim w=22u l=22u  $ 0.73 pF, 0.80 pF on the node with the comparator, switch, 30 fF cascode drain and wires

* reset switch
* The body is tied to vr to keep Vth low at 1.08 V. Its gate sits at vdd between resets, at least 0.16 V above vr.
* The switch is 0.18 um long, because at 0.13 um it leaked 1.2 nA into vint at ff, 85 C and 1.08 V with its gate only 0.16 V above vr.
XMrst vint rst_gate vr vr sg13_lv_pmos w=21u l=0.18u ng=10 as=4.78p ad=3.99p ps=31.0u pd=25.0u  $ about 200 Ohm at slow like the 16u/0.13u it replaces, 0.6 nA off at ff, 85 C, 1.08 V

* local vr decoupling
XCvr vr vss cap_cmim w=18u l=18u  $ 0.49 pF, supplies the first charge while 200 Ohm times it stays under 0.3 ns

* wire estimates
.ends ifc_integrator
