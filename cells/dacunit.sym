v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist dacunit"
template="name=x1"}
V {}
S {}
E {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=top_p dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=top_n dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=s dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vrefp_g dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrefn_g dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=pa dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
P 4 5 -70 -90 70 -90 70 90 -70 90 -70 -90 {}
T {@name} -60 -110 0 0 0.2 0.2 {}
T {dacunit} -40 -10 0 0 0.25 0.25 {}
