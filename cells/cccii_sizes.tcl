# CCCII+ core device sizes
#
# Hand-written from the hand calculation in the CCCII+ core design note
# (doc/cccii.md). scripts/netlist_cccii.tcl and layout/cccii.tcl both read
# this file. Each device is one kit instance: its type, drain, gate, source
# and bulk nets, the total width w and length l in um, and the number of
# gate fingers ng. The layout group names the matched row it is drawn in.

set cccii_ports {VDD VSS Y X Z IB IS}

# translinear quad, split for the common centroid
set cccii_devices {
    M1A   {type nmos d G1  g G1  s Y   b VSS w 3.65 l 1   ng 1 group quadn}
    M1B   {type nmos d G1  g G1  s Y   b VSS w 3.65 l 1   ng 1 group quadn}
    M3A   {type nmos d PD  g G1  s X   b VSS w 3.65 l 1   ng 1 group quadn}
    M3B   {type nmos d PD  g G1  s X   b VSS w 3.65 l 1   ng 1 group quadn}
    M2A   {type pmos d G2  g G2  s Y   b Y   w 7.6  l 0.5 ng 2 group quadp}
    M2B   {type pmos d G2  g G2  s Y   b Y   w 7.6  l 0.5 ng 2 group quadp}
    M4A   {type pmos d ND  g G2  s X   b X   w 7.6  l 0.5 ng 2 group quadp}
    M4B   {type pmos d ND  g G2  s X   b X   w 7.6  l 0.5 ng 2 group quadp}
}

# X-branch mirrors and their output cascodes
lappend cccii_devices {*}{
    MPXIA {type pmos d PD  g PD  s VDD b VDD w 6.75 l 1.5   ng 4 group mirrorp}
    MPXIB {type pmos d PD  g PD  s VDD b VDD w 6.75 l 1.5   ng 4 group mirrorp}
    MPXOA {type pmos d PC  g PD  s VDD b VDD w 6.75 l 1.5   ng 4 group mirrorp}
    MPXOB {type pmos d PC  g PD  s VDD b VDD w 6.75 l 1.5   ng 4 group mirrorp}
    MPXC  {type pmos d Z   g VBP s PC  b VDD w 27   l 1   ng 8 group cascp}
    MNXIA {type nmos d ND  g ND  s VSS b VSS w 7.2  l 4   ng 4 group mirrorn}
    MNXIB {type nmos d ND  g ND  s VSS b VSS w 7.2  l 4   ng 4 group mirrorn}
    MNXOA {type nmos d NC  g ND  s VSS b VSS w 7.2  l 4   ng 4 group mirrorn}
    MNXOB {type nmos d NC  g ND  s VSS b VSS w 7.2  l 4   ng 4 group mirrorn}
    MNXC  {type nmos d Z   g VBN s NC  b VSS w 12.8 l 1   ng 8 group cascn}
}

# I0 reference, Y-branch source and sink
#
# The cascode gates of the reference legs come from the stacked input
# diodes, not from VBN, because VBN is fed from PB and PI and that loop
# has a second operating point with no current in it.
lappend cccii_devices {*}{
    MNB   {type nmos d IBG g IBG s VSS b VSS w 16   l 2   ng 8 group biasn}
    MNS   {type nmos d G2  g IBG s VSS b VSS w 16   l 2   ng 8 group biasn}
    MNP   {type nmos d NP  g IBG s VSS b VSS w 16   l 2   ng 8 group biasn}
    MNBC  {type nmos d IB  g IB  s IBG b VSS w 12.8 l 1   ng 8 group cascn}
    MNPC  {type nmos d PB  g IB  s NP  b VSS w 12.8 l 1   ng 8 group cascn}
    MNCB  {type nmos d VBP g IBG s VSS b VSS w 2    l 2   ng 1 group biasn}
    MPB   {type pmos d PB  g PB  s VDD b VDD w 20   l 0.5   ng 8 group biasp}
    MPS   {type pmos d G1  g PB  s VDD b VDD w 20   l 0.5   ng 8 group biasp}
    MPCB  {type pmos d VBN g PB  s VDD b VDD w 2.5    l 0.5   ng 1 group biasp}
}

# standing current, cascoded into the mirror inputs
lappend cccii_devices {*}{
    MNIR  {type nmos d ISG g ISG s VSS b VSS w 4    l 8   ng 4 group standn}
    MNIS  {type nmos d NS  g ISG s VSS b VSS w 4    l 8   ng 4 group standn}
    MNIP  {type nmos d NI  g ISG s VSS b VSS w 2    l 8   ng 2 group standn}
    MNCI  {type nmos d VBP g ISG s VSS b VSS w 0.5  l 8   ng 1 group standn}
    MNIRC {type nmos d IS  g IS  s ISG b VSS w 6.4  l 1   ng 4 group cascn}
    MNISC {type nmos d PD  g IS  s NS  b VSS w 6.4  l 1   ng 4 group cascn}
    MNIPC {type nmos d PI  g IS  s NI  b VSS w 3.2  l 1   ng 2 group cascn}
    MPIR  {type pmos d PI  g PI  s VDD b VDD w 4    l 4   ng 1 group standp}
    MPIS  {type pmos d PS  g PI  s VDD b VDD w 8    l 4   ng 2 group standp}
    MPCI  {type pmos d VBN g PI  s VDD b VDD w 1    l 4   ng 1 group standp}
    MPISC {type pmos d ND  g VBP s PS  b VDD w 13.5 l 1   ng 4 group cascp}
}

# cascode bias stacks at (I0 + Is)/8
lappend cccii_devices {*}{
    MPC1  {type pmos d PB1 g PB1 s VDD b VDD w 1.6875 l 1.5  ng 1 group cascp}
    MPC2  {type pmos d VBP g VBP s PB1 b VDD w 3.375 l 1  ng 1 group cascp}
    MNC1  {type nmos d NB1 g NB1 s VSS b VSS w 1.8  l 4   ng 1 group mirrorn}
    MNC2  {type nmos d VBN g VBN s NB1 b VSS w 1.6  l 1   ng 1 group cascn}
}

# Feedforward from Y to Z. Its lead cancels the lag of the quad and mirror
# nodes at 500 kHz to first order, and it scales with R_X as the quad's lag
# does, so one value holds across the codes.
lappend cccii_devices {*}{
    CFF   {type cmim plus Z minus Y w 15 l 15 group feedforward}
}
