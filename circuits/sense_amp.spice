* ------------------------------------------------------------------------------
* sense_amp.spice : StrongARM sense amplifier with SR output latch
* ------------------------------------------------------------------------------
* Q is 1 when BL is above BLB at the decision, and holds after SAE falls.
* The reset pMOS pull all four inner nodes to VDDA while SAE is low, which
* leaves both latch inputs high (hold).
.subckt sense_amp BL BLB SAE Q VDDA VSS

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* tail; twice one input device so the pair stays in saturation at the start
xtail   tail      SAE       VSS       VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* input pair; 1 um keeps the offset well under the 100 mV read signal
xinbl   drain_bl  BL        tail      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* same as the BL side
xinblb  drain_blb BLB       tail      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* cross-coupled pair; half the input width keeps the inner load small
xnbl    out_bl    out_blb   drain_bl  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* same as the BL side
xnblb   out_blb   out_bl    drain_blb VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* pull-ups of the regenerating inverters, matched to the nMOS
xpbl    out_bl    out_blb   VDDA      VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
* same as the BL side
xpblb   out_blb   out_bl    VDDA      VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* small; each only has to restore its node between two reads
xrdbl   drain_bl  SAE       VDDA      VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xrdblb  drain_blb SAE       VDDA      VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xrobl   out_bl    SAE       VDDA      VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xroblb  out_blb   SAE       VDDA      VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------
* out_bl low sets Q, out_blb low clears it
* series nMOS at 0.6 um for a balanced edge into one kit buffer
xqn1    Q         out_bl    q_stack   VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xqn2    q_stack   qb        VSS       VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum logic pull-up
xqp1    Q         out_bl    VDDA      VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* same
xqp2    Q         qb        VDDA      VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* mirror of the Q gate
xqbn1   qb        out_blb   qb_stack  VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xqbn2   qb_stack  Q         VSS       VSS  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same
xqbp1   qb        out_blb   VDDA      VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* same
xqbp2   qb        Q         VDDA      VDDA sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends sense_amp
