# ==========================================================================
#  dfd_variants.tcl -- forms of the diode-footed OR8 that the study measures
# ==========================================================================
# Read by bench/dfd_study.tcl. One line a variant:
#   variant NAME FORM VREF {DEVICE KIND W L ...} {EDIT ...} NOTE
# Sizes replace those of cells/sizes.tcl for FORM; an EDIT {PATTERN
# REPLACEMENT} is a regsub on the written schematic and {+ LINE} adds a
# line before .ends. VREF is a value or an expression of vdd. CDYN is the
# DYN wiring of the drawn fd_or8, 1.79 fF, from its extracted netlist.

# reference form, as published, over VREF
variant ref             ivdo__dfd_or8_ref 1.0     {} {} {reference form}
variant ref_v08         ivdo__dfd_or8_ref 0.8     {} {} {reference form, VREF 0.8 V}
variant ref_v12         ivdo__dfd_or8_ref 1.2     {} {} {reference form, VREF 1.2 V}

# the library form at its VREF rule of 1.2 V, with DYN wiring, and over VREF
variant lib             ivdo__dfd_or8_1   1.2     {} {} {library form}
variant lib_cdyn        ivdo__dfd_or8_1   1.2     {} {{+ {CDYN DYN VGND 1.79f}}} {library form, 1.79 fF on DYN}
variant lib_cdyn_v11       ivdo__dfd_or8_1   1.1     {} {{+ {CDYN DYN VGND 1.79f}}} {library form, 1.79 fF on DYN, VREF 1.1 V}
variant lib_v07         ivdo__dfd_or8_1   0.7     {} {} {library form, VREF 0.7 V}
variant lib_v08         ivdo__dfd_or8_1   0.8     {} {} {library form, VREF 0.8 V}
variant lib_v09         ivdo__dfd_or8_1   0.9     {} {} {library form, VREF 0.9 V}
variant lib_v10         ivdo__dfd_or8_1   1.0     {} {} {library form, VREF 1.0 V}
variant lib_v11         ivdo__dfd_or8_1   1.1     {} {} {library form, VREF 1.1 V}
variant lib_v13         ivdo__dfd_or8_1   1.3     {} {} {library form, VREF 1.3 V}
variant lib_v14         ivdo__dfd_or8_1   1.4     {} {} {library form, VREF 1.4 V}
variant lib_v06vdd      ivdo__dfd_or8_1   0.6*vdd {} {} {library form, VREF 0.6 VDD}

# KG's restore in precharge taken out again
variant no_kgr          ivdo__dfd_or8_1   1.2     {} {{{^XMKGR .*$} {* MKGR left out}}} {KG restored by the NOR alone}
variant no_kgr_v10      ivdo__dfd_or8_1   1.0     {} {{{^XMKGR .*$} {* MKGR left out}}} {KG restored by the NOR alone, VREF 1.0 V}

# the NOR taken out again: KG from an inverter of FOOT, as published
variant no_nor          ivdo__dfd_or8_1   1.2     {} {{{^(XM4X\s+KGX\s+)X } {\1VGND }} {{^(XM3X\s+KG\s+)X } {\1VGND }}} {KG from an inverter of FOOT}

# keeper strength and drive; KGB is a VREF-supplied inverter of KG
variant keep2           ivdo__dfd_or8_1   1.2     {} {{{^XMKEEP3 .*$} {* MKEEP3 left out}} {{^(XMKEEP2\s+)KEEP2} {\1DYN  }}} {two keepers in series on X}
variant keep2_cdyn      ivdo__dfd_or8_1   1.2     {} {{{^XMKEEP3 .*$} {* MKEEP3 left out}} {{^(XMKEEP2\s+)KEEP2} {\1DYN  }} {+ {CDYN DYN VGND 1.79f}}} {two keepers in series on X, 1.79 fF on DYN}
variant keep_single     ivdo__dfd_or8_1   1.2     {} {{{^XMKEEP[12] .*$} {* left out}} {{^(XMKEEP3\s+DYN\s+X\s+)KEEP2} {\1VPWR }}} {one keeper of 0.42/0.30 on X}
variant drive_kgb       ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP3\s+DYN\s+)X  } {\1KGB}} {+ {XMKGBP KGB KG VREF VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMKGBN KGB KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}}} {MKEEP3 on KGB, MKEEP1 and MKEEP2 on X}
variant drive_kgb_cdyn  ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP3\s+DYN\s+)X  } {\1KGB}} {+ {XMKGBP KGB KG VREF VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMKGBN KGB KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} {+ {CDYN DYN VGND 1.79f}}} {MKEEP3 on KGB, MKEEP1 and MKEEP2 on X, 1.79 fF on DYN}
variant drive_kgb_only  ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP3\s+DYN\s+)X  } {\1KGB}} {{^(XMKEEP[12]\s+\S+\s+)X  } {\1VGND}} {+ {XMKGBP KGB KG VREF VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMKGBN KGB KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}}} {keeper on KGB alone}
variant drive_vpwr      ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP3\s+DYN\s+)X  } {\1KGB}} {{^(XMKEEP[12]\s+\S+\s+)X  } {\1VGND}} {+ {XMKGBP KGB KG VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMKGBN KGB KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}}} {keeper on KGB, its inverter on VPWR}
variant drive_dyn       ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP3\s+DYN\s+)X  } {\1KGB}} {{^(XMKEEP[12]\s+\S+\s+)X  } {\1VGND}} {+ {XMKGBP KGB DYN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMKGBN KGB KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}}} {keeper on KGB, pulled up by a PMOS on DYN}
variant drive_shift     ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP3\s+DYN\s+)X  } {\1KGL}} {{^(XMKEEP[12]\s+\S+\s+)X  } {\1VGND}} {+ {XMKGBP KGB KG VREF VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMKGBN KGB KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} {+ {XMLSN1 KGL KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} {+ {XMLSN2 KGH KGB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} {+ {XMLSP1 KGL KGH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMLSP2 KGH KGL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}}} {keeper on a level shifter of KG}

# output driver MP
variant mp_hvt          ivdo__dfd_or8_1   1.2     {MP pfet 2.00 0.15} {} {MP pfet_01v8_hvt 2.00}
variant mp_hvt_cdyn     ivdo__dfd_or8_1   1.2     {MP pfet 2.00 0.15} {{+ {CDYN DYN VGND 1.79f}}} {MP pfet_01v8_hvt 2.00, 1.79 fF on DYN}
variant mp_hvt_keep2_cdyn ivdo__dfd_or8_1   1.2     {MP pfet 2.00 0.15} {{{^XMKEEP3 .*$} {* MKEEP3 left out}} {{^(XMKEEP2\s+)KEEP2} {\1DYN  }} {+ {CDYN DYN VGND 1.79f}}} {MP pfet_01v8_hvt 2.00, two keepers, 1.79 fF on DYN}
variant mp_svt_055      ivdo__dfd_or8_1   1.2     {MP pfet_svt 0.55 0.15} {} {MP pfet_01v8 0.55}
variant mp_svt_084      ivdo__dfd_or8_1   1.2     {MP pfet_svt 0.84 0.15} {} {MP pfet_01v8 0.84}
variant mp_lvt          ivdo__dfd_or8_1   1.2     {MP pfet_lvt 1.00 0.35} {} {MP pfet_01v8_lvt 1.00/0.35}
variant mp_lvt_long     ivdo__dfd_or8_1   1.2     {MP pfet_lvt 0.42 0.50} {} {MP pfet_01v8_lvt 0.42/0.50}
variant mp_header       ivdo__dfd_or8_1   vdd-0.5 {MP pfet_lvt 1.00 0.35} {{{^(XMP\s+X\s+DYN\s+)VPWR} {\1XP  }} {+ {XMPH XP KG VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.00 l=0.15}}} {MP pfet_01v8_lvt under a pfet_01v8_hvt header on KG, VREF VDD-0.5 V}

# other sizes
variant m2_std          ivdo__dfd_or8_1   1.2     {M2 nfet 2.00 0.15} {} {M2 nfet_01v8}
variant m2_narrow       ivdo__dfd_or8_1   1.2     {M2 nfet_lvt 1.00 0.15} {} {M2 nfet_01v8_lvt 1.00}
variant m3_narrow       ivdo__dfd_or8_1   1.2     {M3 nfet_lvt 4.00 0.15} {} {M3 nfet_01v8_lvt 4.00}
variant m3_std          ivdo__dfd_or8_1   1.2     {M3 nfet 6.00 0.15} {} {M3 nfet_01v8 6.00}
variant m5_small        ivdo__dfd_or8_1   1.2     {M5 nfet 0.42 0.15} {} {M5 0.42}
variant m5_mid          ivdo__dfd_or8_1   1.2     {M5 nfet 0.84 0.15} {} {M5 0.84}

# faults of the plan, section 10, in design form: a cut gate is tied to
# the rail that turns its device off
variant cut_mn          ivdo__dfd_or8_1   1.2     {} {{{^(XMN\s+X\s+)KG } {\1VGND }}} {MN's gate cut}
variant cut_keeper      ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP[123]\s+\S+\s+)X  } {\1VPWR}}} {DYN keeper's gates cut}
variant cut_m2          ivdo__dfd_or8_1   1.2     {} {{{^(XM2\s+FOOT\s+)FOOT } {\1VGND }}} {diode footer's gate-drain tie opened}
variant vref_vpwr       ivdo__dfd_or8_1   vdd     {} {} {VREF on VPWR}

# forms that meet every limit without wiring, again with 1.79 fF on DYN
variant m2_narrow_cdyn  ivdo__dfd_or8_1   1.2     {M2 nfet_lvt 1.00 0.15} {{+ {CDYN DYN VGND 1.79f}}} {M2 nfet_01v8_lvt 1.00, 1.79 fF on DYN}
variant m3_narrow_cdyn  ivdo__dfd_or8_1   1.2     {M3 nfet_lvt 4.00 0.15} {{+ {CDYN DYN VGND 1.79f}}} {M3 nfet_01v8_lvt 4.00, 1.79 fF on DYN}
variant drive_dyn_cdyn  ivdo__dfd_or8_1   1.2     {} {{{^(XMKEEP3\s+DYN\s+)X  } {\1KGB}} {{^(XMKEEP[12]\s+\S+\s+)X  } {\1VGND}} {+ {XMKGBP KGB DYN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}} {+ {XMKGBN KGB KG VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} {+ {CDYN DYN VGND 1.79f}}} {keeper on KGB, pulled up by a PMOS on DYN, 1.79 fF on DYN}
