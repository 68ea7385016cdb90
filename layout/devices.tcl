# ==============================================================================
# devices.tcl    Core devices from the kit's Magic generators
# ==============================================================================

# Each cell is one call of the kit's device procedure, written as GDS into
# build/gds/devices for the placement script. w is one finger's width.

file mkdir build/gds/devices
cd build/gds/devices

proc device {name kind keys} {
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    puts "$name $kind defaults: $parameters"
    foreach {key value} $keys {
        if {![dict exists $parameters $key]} {error "$kind has no key $key"}
        dict set parameters $key $value
    }
    load $name -quiet
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw $parameters
    save $name
    gds write $name.gds
}

# ---------------------------------------------------------------- rectifier
# Pairs are one row each: dummy, A A B B ... A A, dummy.

device rect_n    nfet_01v8_lvt {w 1.5 l 0.15 nf 10}
device rect_p    pfet_01v8     {w 3   l 0.15 nf 18}
device mim_rf    cap_mim_m3_1  {w 25  l 25}
device mim_unit  cap_mim_m3_1  {w 30  l 30}

# ---------------------------------------------------------------- limiter
# Gates are contacted on top only, so sources and drains leave below.

device lim_pair   nfet_01v8_lvt {w 1   l 2   nf 10 botc 0}
device lim_mirror pfet_01v8     {w 0.5 l 1   nf 10 botc 0}
device lim_tail   nfet_01v8_lvt {w 2   l 2   nf 2  botc 0}
device lim_clamp  nfet_01v8_lvt {w 5   l 0.5 nf 2  botc 0}
device lim_driver pfet_01v8     {w 4   l 0.3 nf 4  botc 0}
device lim_sense  nfet_01v8     {w 1   l 0.5 nf 1  botc 0}
device lim_shunt  nfet_01v8     {w 5   l 0.5 nf 8  botc 0}
device lim_divider res_xhigh_po_0p35 {l 80 nx 10}
device lim_pulldown res_xhigh_po_0p35 {l 80 nx 6}

device mim_ff   cap_mim_m3_1 {w 4.85 l 4.85}
device mim_inj  cap_mim_m3_1 {w 22.2 l 22.2}
device mim_cc1  cap_mim_m3_1 {w 17.9 l 17.9}
device mim_cc2  cap_mim_m3_1 {w 13.1 l 13.1}
device mim_cf1  cap_mim_m3_1 {w 3.5  l 3.5}
device mim_cf2  cap_mim_m3_1 {w 2.6  l 2.6}

quit -noprompt
