* ------------------------------------------------------------------------------
* wl_clamp.spice : wordline pull-downs through the VDDA ramp
* ------------------------------------------------------------------------------
* Each wordline has two nMOS in series to VSS, one on HOLD and one on ERASE_N,
* both from the always-on VDD. The pull-down conducts only while HOLD is high
* and ERASE is low, so it covers the VDDA ramp, is off through every read and
* never fights the erase, which raises every wordline on purpose.
.subckt wl_clamp WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ HOLD ERASE VDD VSS

* ------------------------------------------------------------------------------
* Erase inverter
* ------------------------------------------------------------------------------
* minimum logic; it drives 16 clamp gates, about 20 fF
xinvn    erase_n ERASE   VSS    VSS sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp    erase_n ERASE   VDD    VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* ------------------------------------------------------------------------------
* Clamps
* ------------------------------------------------------------------------------
* Both gates are at full VDD from the first instant of the ramp, when the
* decoder's own pull-downs on VDDA are still below threshold. 0.6 um each holds
* a wordline under 30 mV even on a 1 ns ramp at slow_cold (a 30 ns ramp gives a
* few mV), and adds about 1 fF of junction to a wordline of about 20 fF.

xhold0   WL0     HOLD    mid0   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase0  mid0    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same for every row
xhold1   WL1     HOLD    mid1   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase1  mid1    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold2   WL2     HOLD    mid2   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase2  mid2    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold3   WL3     HOLD    mid3   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase3  mid3    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold4   WL4     HOLD    mid4   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase4  mid4    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold5   WL5     HOLD    mid5   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase5  mid5    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold6   WL6     HOLD    mid6   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase6  mid6    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold7   WL7     HOLD    mid7   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase7  mid7    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold8   WL8     HOLD    mid8   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase8  mid8    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold9   WL9     HOLD    mid9   VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase9  mid9    erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold10  WL10    HOLD    mid10  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase10 mid10   erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold11  WL11    HOLD    mid11  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase11 mid11   erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold12  WL12    HOLD    mid12  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase12 mid12   erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold13  WL13    HOLD    mid13  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase13 mid13   erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold14  WL14    HOLD    mid14  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase14 mid14   erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhold15  WL15    HOLD    mid15  VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xerase15 mid15   erase_n VSS    VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends wl_clamp
