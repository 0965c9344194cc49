* test card for kicard__pfet_01v8_hvt: a plain level-54 model with hand-set values, never fitted
.subckt kicard__pfet_01v8_hvt d g s b mult=1
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd={0.14/w} nrs={0.14/w} sa=0 sb=0 sd=0
m0 d g s b kicard__pfet_01v8_hvt__model l={l} w={w} nf={nf} ad={ad} as={as} pd={pd} ps={ps} nrd={nrd} nrs={nrs} sa={sa} sb={sb} sd={sd}
.model kicard__pfet_01v8_hvt__model pmos level=54 version=4.5
+ toxe=4.148e-9 toxp=4.148e-9 toxm=4.148e-9 vth0=-0.62
+ u0=0.009 vsat=1e5 rdsw=150 k1=0.5 lint=0 wint=0
+ cgso=2.5e-10 cgdo=2.5e-10 cj=1e-3 cjsw=1e-10
.ends
