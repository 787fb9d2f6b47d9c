* gm/ID sweep of the sg13 lv devices

* Bias
* The PMOS is drawn with source and bulk at ground and negative gate and
* drain voltages, so that one sweep of vgs serves both types.
.param vds={vdd/2}
vgate gate 0 0
egaten gaten 0 gate 0 -1
vdrain drain 0 {vds}
vdrainn drainn 0 {-vds}

* NMOS, 1 um wide
xn1 drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xn2 drain gate 0 0 sg13_lv_nmos w=1u l=0.2u ng=1
xn3 drain gate 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xn4 drain gate 0 0 sg13_lv_nmos w=1u l=1u ng=1

* PMOS, 1 um wide
xp1 drainn gaten 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
xp2 drainn gaten 0 0 sg13_lv_pmos w=1u l=0.2u ng=1
xp3 drainn gaten 0 0 sg13_lv_pmos w=1u l=0.5u ng=1
xp4 drainn gaten 0 0 sg13_lv_pmos w=1u l=1u ng=1

.control
set width=200
let lengths = vector(4)
let lengths[0] = 0.13
let lengths[1] = 0.2
let lengths[2] = 0.5
let lengths[3] = 1

* Sweep the gate
save all
+ @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg]
+ @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg]
+ @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg]
+ @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg]
+ @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg]
+ @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg]
+ @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg]
+ @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg]
dc vgate 0.25 0.8 0.05

* Print one row for each device and gate voltage
foreach type n p
  foreach index 1 2 3 4
    let ids = abs(@n.x{$type}{$index}.nsg13_lv_{$type}mos[ids])
    let gm = @n.x{$type}{$index}.nsg13_lv_{$type}mos[gm]
    let gds = @n.x{$type}{$index}.nsg13_lv_{$type}mos[gds]
    let cgg = @n.x{$type}{$index}.nsg13_lv_{$type}mos[cgg]
    let length = lengths[$index - 1]
    let row = 0
    while row < length(gm)
      let vgs = v(gate)[row]
      let gmid = gm[row] / ids[row]
      let idw = ids[row] * 1e6
      let ft = gm[row] / (2 * pi * cgg[row]) / 1e9
      let gain = gm[row] / gds[row]
      let cggw = cgg[row] * 1e15
      echo row {$type}mos $&length $&vgs $&gmid $&idw $&ft $&gain $&cggw
      let row = row + 1
    end
  end
end
.endc

.end
