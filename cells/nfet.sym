v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="N@name @pinlist @model nfin=@nfin l=@l asej=\{@nfin * 27n * 34n\} adej=\{@nfin * 27n * 34n\} psej=\{@nfin * 27n + 68n\} pdej=\{@nfin * 27n + 68n\}"
template="name=M1 model=nmos_rvt nfin=2 l=40n"
}
V {}
S {}
E {}
L 4 -20 0 -10 0 {}
L 4 -10 -15 -10 15 {}
L 4 -5 -15 -5 15 {}
L 4 -5 -10 20 -10 {}
L 4 20 -30 20 -10 {}
L 4 -5 10 20 10 {}
L 4 20 10 20 30 {}
L 4 -5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {@model nfin=@nfin l=@l} 25 10 0 0 0.15 0.15 {}
