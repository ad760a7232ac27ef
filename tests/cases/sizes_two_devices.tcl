# two-device sizes case
set cells {
    cccii {
        ports {VDD VSS A}
        devices {
            MN {type nmos d A g A s VSS b VSS w 3.6 l 2 ng 4 group rown}
            MP {type pmos d A g A s VDD b VDD w 0.6 l 0.4 ng 2 group rowp}
        }
    }
}
