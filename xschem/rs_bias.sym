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
L 4 100 -20 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 7 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=iref dir=inout}
L 7 -120 40 -100 40 {}
T {iref} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pd dir=inout}
L 7 -120 60 -100 60 {}
T {pd} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ib1 dir=inout}
L 7 100 0 120 0 {}
T {ib1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ib2 dir=inout}
L 7 100 20 120 20 {}
T {ib2} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=ib3 dir=inout}
L 7 100 40 120 40 {}
T {ib3} 95 34 0 1 0.2 0.2 {}
T {@symname} -100 -45 0 0 0.3 0.3 {}
T {@name} -100 105 0 0 0.25 0.25 {}
