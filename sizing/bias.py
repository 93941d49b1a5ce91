"""Reference and master mirror units of the bias block from the gm/ID tables."""

import gmid

# BUDGETS
IREF = 50e-6              # bench reference current
LENGTH_UM = 1.0           # long mirrors for matching and output resistance
GM_ID_NMOS = 7.0          # reference diode, keeps VGS near 0.5 V
GM_ID_PMOS = 7.0          # PMOS unit, leaves 0.4 V or more across it at 1.08 V
VDD_LOW = 1.08
LNA_UNIT = 58e-6          # LNA master and its units at tt
GM_ID_LNA = 10.0          # lower VSG, so the master's NMOS copy stays saturated at 1.08 V


def main():
    nmos = gmid.Device("nmos", LENGTH_UM, vds=0.6).size(IREF, GM_ID_NMOS)
    pmos = gmid.Device("pmos", LENGTH_UM, vds=0.6).size(IREF, GM_ID_PMOS)
    print(f"reference diode: w={nmos['w_um']:.2f}u l={LENGTH_UM}u at {IREF * 1e6:.0f} uA, "
          f"VGS {nmos['vgs']:.3f} V, gm/gds {nmos['gm_gds']:.0f}")
    print(f"PMOS unit: w={pmos['w_um']:.2f}u l={LENGTH_UM}u at {IREF * 1e6:.0f} uA, "
          f"VSG {pmos['vgs']:.3f} V, gm/gds {pmos['gm_gds']:.0f}")
    print(f"  headroom left at {VDD_LOW} V for an NMOS line of 0.8 V: "
          f"{VDD_LOW - 0.8:.2f} V across the PMOS unit")
    lna = gmid.Device("pmos", LENGTH_UM, vds=0.6).size(LNA_UNIT, GM_ID_LNA)
    print(f"LNA unit: w={lna['w_um']:.1f}u l={LENGTH_UM}u at {LNA_UNIT * 1e6:.0f} uA, VSG {lna['vgs']:.3f} V, "
          f"{pmos['vgs'] - lna['vgs']:.3f} V below the plain unit")


if __name__ == "__main__":
    main()
