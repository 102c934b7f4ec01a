* Bit cell for the margin model tests
* The devices are out of order, named freely and partly in upper case, with a continuation line.
.SUBCKT juram_bitcell BL BLB WL Q QB VDD VSS VNW VSUB
XA2 BLB WL QB VSUB sg13_lv_nmos w=200n l=0.13u as=0.06p ad=0.05p ps=0.7u pd=0.7u
XN1 Q QB VSS VSUB sg13_lv_nmos W=0.4u L=0.15u as=0.2p ad=0.1p
+ ps=1.4u pd=0.9u
XP1 Q QB VDD VNW sg13_lv_pmos w=0.15u l=0.5u as=0.03p ad=0.05p ps=0.6u pd=1u
XA1 BL WL Q VSUB sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.05p ps=0.7u pd=0.7u
XN2 QB Q VSS VSUB sg13_lv_nmos W=0.4u L=0.15u as=0.2p ad=0.1p ps=1.4u pd=0.9u
XP2 QB Q VDD VNW sg13_lv_pmos w=0.15u l=0.5u as=0.03p ad=0.05p ps=0.6u pd=1u
.ENDS
