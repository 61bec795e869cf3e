* ------------------------------------------------------------------------------
* sense_amp.spice : StrongARM sense amplifier with SR output latch
* ------------------------------------------------------------------------------
* Q is 1 when BL is above BLB at the decision, and holds after SAE falls.
* The reset pMOS pull all four inner nodes to VDDA while SAE is low, which
* leaves both latch inputs low (hold).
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
* Output latch
* ------------------------------------------------------------------------------
* The inverters give both amplifier outputs the same load whatever the latch
* holds. Driving the latch gates directly loaded the output on the side of the
* held state more (a formed channel), which acted as about 60 mV of hysteresis.
xisn    set       out_bl    VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xisp    set       out_bl    VDDA      VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same as the set side
xirn    reset     out_blb   VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xirp    reset     out_blb   VDDA      VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NOR SR latch, set high drives Q high
* minimum nMOS
xqn1    Q         reset     VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xqn2    Q         qb        VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two in series at 0.9 um for a balanced edge into one kit buffer
xqp1    q_stack   reset     VDDA      VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xqp2    Q         qb        q_stack   VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* mirror of the Q gate
xqbn1   qb        set       VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xqbn2   qb        Q         VSS       VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* same
xqbp1   qb_stack  set       VDDA      VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* same
xqbp2   qb        Q         qb_stack  VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends sense_amp
