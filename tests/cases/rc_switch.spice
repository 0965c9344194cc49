* a follower of A behind a switch that opens while TE_B is high, and a capacitor on the output
.subckt rc_switch A TE_B VGND VNB VPB VPWR Z
efollow a_copy VGND A VGND 1
sdrive a_copy Z VGND TE_B enable_low
.model enable_low sw vt=-0.9 vh=0.05 ron=1k roff=1e12
cz Z VGND 10f
.ends
