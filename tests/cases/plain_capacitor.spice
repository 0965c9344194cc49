* a capacitor on the input, with an ideal follower that draws nothing from it to drive the output
.subckt plain_capacitor A VGND VNB VPB VPWR Y
cin A VGND 20f
efollow Y VGND A VGND 1
.ends
