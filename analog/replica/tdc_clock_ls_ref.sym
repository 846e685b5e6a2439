v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @@in @@in_n @@out @@vdd @@vss tdc_clock_ls"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=in dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=in_n dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {LS} -10 -6 0 0 0.2 0.2 {}
