v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 7 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inp dir=inout}
L 7 -120 40 -100 40 {}
T {inp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=inn dir=inout}
L 7 -120 60 -100 60 {}
T {inn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=oap dir=inout}
L 7 -120 80 -100 80 {}
T {oap} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=oan dir=inout}
L 7 -120 100 -100 100 {}
T {oan} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=outp dir=inout}
L 7 -120 120 -100 120 {}
T {outp} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=outn dir=inout}
L 7 -120 140 -100 140 {}
T {outn} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=srvp dir=inout}
L 7 -120 160 -100 160 {}
T {srvp} -95 154 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=srvn dir=inout}
L 7 100 0 120 0 {}
T {srvn} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vcm dir=inout}
L 7 100 20 120 20 {}
T {vcm} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=g1_0 dir=inout}
L 7 100 40 120 40 {}
T {g1_0} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=g1_1 dir=inout}
L 7 100 60 120 60 {}
T {g1_1} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=g1_2 dir=inout}
L 7 100 80 120 80 {}
T {g1_2} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=g1_3 dir=inout}
L 7 100 100 120 100 {}
T {g1_3} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=pd dir=inout}
L 7 100 120 120 120 {}
T {pd} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=ib dir=inout}
L 7 100 140 120 140 {}
T {ib} 95 134 0 1 0.2 0.2 {}
T {@symname} -100 -45 0 0 0.3 0.3 {}
T {@name} -100 205 0 0 0.25 0.25 {}
