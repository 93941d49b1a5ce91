"""Sizes of the LG inverter balun and its vb_bal replica from the gm/ID tables."""

import math

import gmid

# BUDGET
CURRENT = 1.5e-3          # from the vb_bal mirror
RF = 100.0                # Zin = Rf/2 at unity gain
GM_TARGET = 25e-3         # NMOS plus PMOS
GM_ID_NMOS = 9.0          # VGS near 0.6 V sets the LG input level
GM_ID_PMOS = 7.0          # saturation margin at ss_cold, where VSD falls to about 0.4 V
LENGTH_NMOS_UM = 0.13
# The replica sits at VSD = VSG while the balun PMOS sees VDD - VGS, 0.3 V less at ss_cold, so
# the PMOS pair is made longer to hold the current.
LENGTH_PMOS_UM = 0.18
PMOS_FINGERS = 15
VDS = 0.6                 # both devices sit near 0.5 to 0.7 V

# REPLICA AND COUPLING
# The coupling current returns through vb_bal, so the replica's 1/gm is part of the gate feed.
REPLICA_CURRENT = 300e-6  # six 50 uA units of the NMOS reference
COUPLING_RATIO = 8        # coupling capacitor over the PMOS gate
# Above the corner the gate follows rfin, not vdd, and the PMOS current carries the supply ripple,
# so the corner sits well above the 20 MHz ripple band and well under 400 MHz.
CORNER_HZ = 100e6
SWITCH_OHM = 200.0        # LG feed switch, w=20u l=0.13u with its gate on vdd, 190 to 230 ohm simulated
HOLD_OHM = 50e3           # holds the gate at vdd in HG, 0.02 mS on rfin
FOOT_OHM = 3.0            # NMOS foot switch, w=200u l=0.13u on hg_enb, 2.4 to 4.1 ohm simulated in LG
NMOS_FINGER_UM = 4.0
CMIM_F_PER_UM2 = 1.5e-15
RPPD_OHM_PER_SQ = 260.0
RPPD_END_OHM_UM = 35.0    # each end of an rppd, over its width


def fingers(width_um, finger_um):
    count = max(1, round(width_um / finger_um))
    return count, count * finger_um


def rppd_length(resistance, width_um):
    body = resistance - 2 * RPPD_END_OHM_UM / width_um
    return body * width_um / RPPD_OHM_PER_SQ


def main():
    nmos = gmid.Device("nmos", LENGTH_NMOS_UM, vds=VDS).size(CURRENT, GM_ID_NMOS)
    pmos = gmid.Device("pmos", LENGTH_PMOS_UM, vds=VDS).size(CURRENT, GM_ID_PMOS)

    n_fingers, n_width = fingers(nmos["w_um"], NMOS_FINGER_UM)
    ratio = round(CURRENT / REPLICA_CURRENT)
    p_finger = round(pmos["w_um"] / PMOS_FINGERS, 1)
    p_width = PMOS_FINGERS * p_finger
    replica_fingers = PMOS_FINGERS // ratio

    gm = nmos["gm"] + pmos["gm"]
    gds = nmos["gm"] / nmos["gm_gds"] + pmos["gm"] / pmos["gm_gds"]
    ro = 1 / gds
    zin = (RF + ro) / (1 + gm * ro)            # Hampel et al., Eq. 1, no load
    gain = (1 - gm * RF) / (1 + RF / ro)        # Eq. 2
    gm_unity = (2 + RF * gds) / RF

    c_nmos = nmos["cgg_per_um"] * n_width
    c_pmos = pmos["cgg_per_um"] * p_width
    c_coupling = COUPLING_RATIO * c_pmos
    side_um = math.ceil(math.sqrt(c_coupling / CMIM_F_PER_UM2))
    c_coupling = side_um ** 2 * CMIM_F_PER_UM2
    replica = gmid.Device("pmos", LENGTH_PMOS_UM, vds=VDS).size(REPLICA_CURRENT, GM_ID_PMOS)
    feed = 1 / (2 * math.pi * CORNER_HZ * (c_coupling + c_pmos))
    r_bias = feed - 1 / replica["gm"] - SWITCH_OHM
    divider = c_coupling / (c_coupling + c_pmos)

    print("balun sizing")
    print(f"  NMOS  w={n_width:.0f}u l={LENGTH_NMOS_UM}u ng={n_fingers}  gm/ID {GM_ID_NMOS}, "
          f"gm {1e3 * nmos['gm']:.1f} mS, VGS {nmos['vgs']:.3f} V, Cgg {1e15 * c_nmos:.0f} fF")
    print(f"  PMOS  w={p_width:.1f}u l={LENGTH_PMOS_UM}u ng={PMOS_FINGERS}  gm/ID {GM_ID_PMOS}, "
          f"gm {1e3 * pmos['gm']:.1f} mS, VSG {pmos['vgs']:.3f} V, Cgg {1e15 * c_pmos:.0f} fF")
    print(f"  replica w={replica_fingers * p_finger:.1f}u ng={replica_fingers} "
          f"at {1e6 * CURRENT / ratio:.0f} uA (1:{ratio})")
    print(f"  gm {1e3 * gm:.1f} mS against {1e3 * GM_TARGET:.0f} mS budget, "
          f"{1e3 * gm_unity:.1f} mS for unity gain")
    print(f"  ro {ro:.0f} ohm, gain {gain:.2f}, Zin {zin:.1f} ohm")
    print(f"  Cc {1e12 * c_coupling:.2f} pF (cap_cmim {side_um}u x {side_um}u), "
          f"PMOS gate gets {divider:.2f} of the input")
    print(f"  feed {feed:.0f} ohm for {1e-6 * CORNER_HZ:.0f} MHz: replica 1/gm {1 / replica['gm']:.0f} ohm, "
          f"switch {SWITCH_OHM:.0f} ohm")
    print(f"  Rb {r_bias:.0f} ohm, rppd w=1u l={rppd_length(r_bias, 1.0):.2f}u")
    print(f"  hold {1e-3 * HOLD_OHM:.0f} kohm, rppd w=0.5u l={rppd_length(HOLD_OHM, 0.5):.0f}u")
    print(f"  Rf {RF:.0f} ohm, rppd w=4u l={rppd_length(RF, 4.0):.2f}u")
    print(f"  foot {FOOT_OHM:.0f} ohm, NMOS gm falls by {100 * (1 - 1 / (1 + nmos['gm'] * FOOT_OHM)):.1f}%")


if __name__ == "__main__":
    main()
