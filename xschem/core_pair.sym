v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=da dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=db dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ga dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=gb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=sa dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=sb dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {da} -75 -46 0 0 0.2 0.2 {}
T {ga} -75 -6 0 0 0.2 0.2 {}
T {sa} -75 34 0 0 0.2 0.2 {}
T {db} 75 -46 0 1 0.2 0.2 {}
T {gb} 75 -6 0 1 0.2 0.2 {}
T {sb} 75 34 0 1 0.2 0.2 {}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
