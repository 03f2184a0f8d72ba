#-------------------------------------------------------------------------------
# revramp_core.tcl  Magic script that draws the revramp core
#-------------------------------------------------------------------------------
# The core is drawn in bands, each an NMOS row and a PMOS row facing a routing
# channel. Every terminal rises to its net's metal3 track in the channel, on
# metal2 from the NMOS row and on metal4 from the PMOS row, so the two sides
# never cross. Nets that join bands run on to metal4 trunks at the right edge.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

set finger_max  10.0
set track_pitch 0.76
set track_width 0.44

#===============================================================================
# Devices
#===============================================================================
# mos NAME TYPE D G S W L [M] [UNITS] [GROUP]
#   UNITS splits a single device into matched units, GROUP joins copies of an
#   M device into one multi-finger unit.
# res NAME A B W L SEGMENTS
# cap NAME TOP BOTTOM W L

set devices {}
set order   {}

proc block {name ports} {
    set ::block $name
    set ::portmap $ports
}

proc net {name} {
    if {[dict exists $::portmap $name]} { return [dict get $::portmap $name] }
    if {$name in {VDD VSS}} { return $name }
    return "$::block/$name"
}

proc mos {name type d g s w l {m 1} {units 1} {group 1}} {
    lappend ::devices [dict create block $::block name $name kind $type \
        d [net $d] g [net $g] s [net $s] w $w l $l m $m units $units group $group]
}

proc res {name a b w l segments} {
    lappend ::devices [dict create block $::block name $name kind r \
        a [net $a] b [net $b] w $w l $l segments $segments]
}

proc cap {name top bottom w l} {
    lappend ::devices [dict create block $::block name $name kind c \
        top [net $top] bottom [net $bottom] w $w l $l]
}

proc tie {name row railnet} {
    lappend ::devices [dict create block $::block name $name kind t row $row net $railnet]
}

proc place {row items} {
    lappend ::order [list $::block $row $items]
}

#---------------------------------------- preamplifier
block xcmp/xpre {INP VC INN xcmp/VR OUTP xcmp/OUTP OUTN xcmp/OUTN VCMO IBTHR IBPRE IBPRE}
mos xbias    n IBPRE    IBPRE    VSS      8     0.5
mos xtaila   n TAIL     IBPRE    VSS      24    0.5   4
mos xtailb   n TAIL     IBPRE    VSS      24    0.5   4
mos xpref    n PBIAS    IBPRE    VSS      8     0.5
mos xpdiode  p PBIAS    PBIAS    VDD      8     6
mos xinp1    n OUTN     INP      TAIL     32    0.18
mos xinp2    n OUTN     INP      TAIL     32    0.18
mos xinp3    n OUTN     INP      TAIL     32    0.18
mos xinp4    n OUTN     INP      TAIL     32    0.18
mos xinn1    n OUTP     INN      TAIL     32    0.18
mos xinn2    n OUTP     INN      TAIL     32    0.18
mos xinn3    n OUTP     INN      TAIL     32    0.18
mos xinn4    n OUTP     INN      TAIL     32    0.18
mos dummy1   n VSS      VSS      VSS      8     0.18
mos dummy2   n VSS      VSS      VSS      8     0.18
mos xloadp   p OUTP     PBIAS    VDD      30    6     4
mos xloadn   p OUTN     PBIAS    VDD      30    6     4
res xsensep    OUTP     VCMS              1.40  19    3
res xsensen    OUTN     VCMS              1.40  19    3
mos xcmfba   n TAIL     VCMS     VSS      4     0.45  4
mos xcmfbb   n TAIL     VCMS     VSS      4     0.45  4
mos xcmfbc   n TAIL     VCMS     VSS      4     0.45  4
mos xcmfbd   n TAIL     VCMS     VSS      4     0.45  4
mos xrefa    n PCM      VCMO     VSS      4     0.45
mos xrefb    n PCM      VCMO     VSS      4     0.45
mos xpcma    p PCM      PCM      VDD      2     4
mos xpcmb    p PCM      PCM      VDD      2     4
mos xsrcp    p OUTP     PCM      VDD      2     4     4 1 2
mos xsrcn    p OUTN     PCM      VDD      2     4     4 1 2
mos xclampp  n OUTP     OUTP     OUTN     1     0.15  4
mos xclampn  n OUTN     OUTN     OUTP     1     0.15  4

place n {xbias xpref xrefa xrefb xcmfba* xcmfbb* xcmfbc* xcmfbd* xtaila* xtailb*
    dummy1 xinp1 xinn1 xinn2 xinp2 xinp3 xinn3 xinn4 xinp4 dummy2 {spread xclampp xclampn} xsensep xsensen
    {from xcmp/xthr xctail* xrefa xrefb}}
place p {xpdiode xpcma xpcmb {at dummy1} {spread xloadp xloadn} {spread xsrcp xsrcn}}

#---------------------------------------- threshold detector
block xcmp/xthr {INP xcmp/OUTP INN xcmp/OUTN CMP cmp VCMO IBTHR VCM VCM CRST CRST}
mos xrefa    n VCMO     VCMO     VSS      4     0.45
mos xrefb    n VCMO     VCMO     VSS      4     0.45
mos xdetn    n DET      INN      VSS      18    0.45  1 2
mos xdetp    n MIRROR   INP      VSS      18    0.45  1 2
mos xmirin   p MIRROR   MIRROR   VDD      3     0.25
mos xmirout  p DET      MIRROR   VDD      3     0.25
mos xcrstbn  n CRSTB    CRST     VSS      0.42  0.15
mos xcrstbp  p CRSTB    CRST     VDD      0.84  0.15
mos xholdn   n HOLD     CRST     DET      1.5   0.15
mos xholdp   p HOLD     CRSTB    DET      1.5   0.15
cap xhold      HOLD     VSS               2.6   2.6
mos xcorp    n INP      HOLD     CTAIL    0.42  2
mos xcorn    n INN      VCM      CTAIL    0.42  2
mos xctail   n CTAIL    VCMO     VSS      4.4   0.45  4
mos xinv2n   n DETB     DET      VSS      0.42  0.15
mos xinv2p   p DETB     DET      VDD      0.84  0.15
mos xinv3n   n CMP      DETB     VSS      1     0.15
mos xinv3p   p CMP      DETB     VDD      2     0.15

place n {xcorp xcorn xdetp xdetn xdetp xdetn xholdn xinv2n xinv3n xcrstbn xhold}
place p {{at xholdn} xmirin xmirout xholdp xinv2p xinv3p xcrstbp}

#---------------------------------------- comparator switches and select
block xcmp {ANT e1 CMP cmp VC VC VCM VCM VANT VANT CRST CRST IBPRE IBPRE IBTHR IBTHR}
mos xcrstbn  n CRSTB    CRST     VSS      1     0.15
mos xcrstbp  p CRSTB    CRST     VDD      2     0.15
mos xrstn    n VC       CRST     VCM      8     0.15
mos xrstp    p VC       CRSTB    VCM      8     0.15
mos xantbn   n ANTB     ANT      VSS      1     0.15
mos xantbp   p ANTB     ANT      VDD      2     0.15
mos xna1     n SELA     ANTB     VSS      1     0.15
mos xna2     n SELA     SELC     VSS      1     0.15
mos xpa1     p NORA     ANTB     VDD      4     0.15
mos xpa2     p SELA     SELC     NORA     4     0.15
mos xnc1     n SELC     ANT      VSS      1     0.15
mos xnc2     n SELC     SELA     VSS      1     0.15
mos xpc1     p NORC     ANT      VDD      4     0.15
mos xpc2     p SELC     SELA     NORC     4     0.15
mos xselabn  n SELAB    SELA     VSS      2     0.15
mos xselabp  p SELAB    SELA     VDD      4     0.15
mos xselcbn  n SELCB    SELC     VSS      3     0.15
mos xselcbp  p SELCB    SELC     VDD      6     0.15
mos xanta    n VR       SELA     VANT     20    0.15
mos xantp    p VR       SELAB    VANT     20    0.15
mos xcmn     n VR       SELC     VCM      40    0.15
mos xcmp     p VR       SELCB    VCM      40    0.15

#---------------------------------------- phase latch
block xphase {CMP cmp CLK CLKP PR PR RUN RUN E1 e1 E1B e1b E2 e2 E2B e2b S S STB STB Q1 Q1 Q2 Q2}
mos xrunbn   n RUNB     RUN      VSS      0.42  0.15
mos xrunbp   p RUNB     RUN      VDD      0.84  0.15
mos xprbn    n PRB      PR       VSS      0.42  0.15
mos xprbp    p PRB      PR       VDD      0.84  0.15
mos xcmpbn   n CMPB     CMP      VSS      0.84  0.15
mos xcmpbp   p CMPB     CMP      VDD      1.68  0.15
mos xactp0   p ACTIVE_1 CLK      VDD      3.36  0.15
mos xactp1   p ACTIVE   RUNB     ACTIVE_1 3.36  0.15
mos xactn0   n ACTIVE   CLK      VSS      0.84  0.15
mos xactn1   n ACTIVE   RUNB     VSS      0.84  0.15
mos xset1n0  n SET1B_1  ACTIVE   VSS      0.84  0.15
mos xset1n1  n SET1B    CMP      SET1B_1  0.84  0.15
mos xset1p0  p SET1B    CMP      VDD      0.84  0.15
mos xset1p1  p SET1B    ACTIVE   VDD      0.84  0.15
mos xq1n0    n Q1_1     Q1B      VSS      0.42  0.15
mos xq1n1    n Q1       SET1B    Q1_1     0.42  0.15
mos xq1p0    p Q1       SET1B    VDD      0.84  0.15
mos xq1p1    p Q1       Q1B      VDD      0.84  0.15
mos xq1bn0   n Q1B_1    PRB      VSS      0.42  0.15
mos xq1bn1   n Q1B      Q1       Q1B_1    0.42  0.15
mos xq1bp0   p Q1B      Q1       VDD      0.84  0.15
mos xq1bp1   p Q1B      PRB      VDD      0.84  0.15
mos xset2n0  n SET2B_1  ACTIVE   VSS      1.26  0.15
mos xset2n1  n SET2B_2  Q1       SET2B_1  1.26  0.15
mos xset2n2  n SET2B    CMPB     SET2B_2  1.26  0.15
mos xset2p0  p SET2B    CMPB     VDD      0.84  0.15
mos xset2p1  p SET2B    Q1       VDD      0.84  0.15
mos xset2p2  p SET2B    ACTIVE   VDD      0.84  0.15
mos xq2n0    n Q2_1     Q2B      VSS      0.42  0.15
mos xq2n1    n Q2       SET2B    Q2_1     0.42  0.15
mos xq2p0    p Q2       SET2B    VDD      0.84  0.15
mos xq2p1    p Q2       Q2B      VDD      0.84  0.15
mos xq2bn0   n Q2B_1    PRB      VSS      0.42  0.15
mos xq2bn1   n Q2B      Q2       Q2B_1    0.42  0.15
mos xq2bp0   p Q2B      Q2       VDD      0.84  0.15
mos xq2bp1   p Q2B      PRB      VDD      0.84  0.15
mos xe1xn0   n E1X_1    ACTIVE   VSS      1.26  0.15
mos xe1xn1   n E1X_2    Q1B      E1X_1    1.26  0.15
mos xe1xn2   n E1X      SET1B    E1X_2    1.26  0.15
mos xe1xp0   p E1X      SET1B    VDD      1.68  0.15
mos xe1xp1   p E1X      Q1B      VDD      1.68  0.15
mos xe1xp2   p E1X      ACTIVE   VDD      1.68  0.15
mos xe1n     n E1       E1X      VSS      1     0.15
mos xe1p     p E1       E1X      VDD      2     0.15
mos xe1in    n E1I      E1X      VSS      0.42  0.15
mos xe1ip    p E1I      E1X      VDD      0.84  0.15
mos xe1bn    n E1B      E1I      VSS      2     0.15
mos xe1bp    p E1B      E1I      VDD      4     0.15
mos xe2xn0   n E2X_1    ACTIVE   VSS      1.68  0.15
mos xe2xn1   n E2X_2    Q2B      E2X_1    1.68  0.15
mos xe2xn2   n E2X_3    Q1       E2X_2    1.68  0.15
mos xe2xn3   n E2X      SET2B    E2X_3    1.68  0.15
mos xe2xp0   p E2X      SET2B    VDD      1.68  0.15
mos xe2xp1   p E2X      Q1       VDD      1.68  0.15
mos xe2xp2   p E2X      Q2B      VDD      1.68  0.15
mos xe2xp3   p E2X      ACTIVE   VDD      1.68  0.15
mos xe2n     n E2       E2X      VSS      1     0.15
mos xe2p     p E2       E2X      VDD      2     0.15
mos xe2in    n E2I      E2X      VSS      0.42  0.15
mos xe2ip    p E2I      E2X      VDD      0.84  0.15
mos xe2bn    n E2B      E2I      VSS      2     0.15
mos xe2bp    p E2B      E2I      VDD      4     0.15
mos xsxn0    n SX_1     ACTIVE   VSS      1.26  0.15
mos xsxn1    n SX_2     Q2B      SX_1     1.26  0.15
mos xsxn2    n SX       SET2B    SX_2     1.26  0.15
mos xsxp0    p SX       SET2B    VDD      1.68  0.15
mos xsxp1    p SX       Q2B      VDD      1.68  0.15
mos xsxp2    p SX       ACTIVE   VDD      1.68  0.15
mos xsn      n S        SX       VSS      2     0.15
mos xsp      p S        SX       VDD      4     0.15
mos xdonen0  n DONE_1   RUN      VSS      0.42  0.15
mos xdonen1  n DONE     Q2B      DONE_1   0.42  0.15
mos xdonep0  p DONE     Q2B      VDD      0.84  0.15
mos xdonep1  p DONE     RUN      VDD      0.84  0.15
mos xstbxn0  n STBX_1   DONE     VSS      0.42  0.15
mos xstbxn1  n STBX     PRB      STBX_1   0.42  0.15
mos xstbxp0  p STBX     PRB      VDD      0.84  0.15
mos xstbxp1  p STBX     DONE     VDD      0.84  0.15
mos xstbn    n STB      STBX     VSS      1     0.15
mos xstbp    p STB      STBX     VDD      2     0.15

place n {xcmpbn xset1n1 xset1n0 xq1n1 xq1n0 xset2n2 xset2n1 xset2n0 xq2n1 xq2n0
    xe2xn3 xe2xn2 xe2xn1 xe2xn0 xsxn2 xsxn1 xsxn0}
place p {xcmpbp xset1p0 xset1p1 xq1p0 xq1p1 xset2p0 xset2p1 xset2p2 xq2p0 xq2p1
    xe2xp0 xe2xp1 xe2xp2 xe2xp3 xsxp0 xsxp1 xsxp2}

#---------------------------------------- coarse ramp source
block xi1 {OUT VO EN e1 ENB e1b IREF IBCRS}
mos xref         p ref_mid   IREF      VDD       20    0.5
mos xref_cas     p IREF      cas_bias  ref_mid   3.3   0.25
mos xcb_source   p sink_gate IREF      VDD       20    0.5
mos xcb_diode    n sink_gate sink_gate VSS       4     1
mos xcb_sink     n cas_bias  sink_gate VSS       4     1
mos xcb_replica  p cas_bias  cas_bias  cas_res   3.3   0.25
res xr_cas         VDD       cas_res             1     120   3
cap xc_cas         cas_bias  VSS                 32    32
mos xout         p out_mid   IREF      VDD       20    0.5   24
mos xout_cas     p OUT       cas_gate  out_mid   79.2  0.25
mos xsw_on       n cas_gate  EN        cas_bias  2     0.15
mos xsw_off      p cas_gate  EN        VDD       4     0.15
mos xsw_share    n precharge EN        cas_gate  2     0.15
mos xsw_empty    n precharge ENB       VSS       1     0.15
cap xc_precharge   precharge VSS                 9     9
mos xkick        p EN        IREF      EN        20    0.5   4
tie vdd_tie      p VDD

place n {xr_cas xc_cas xcb_diode xcb_sink xsw_on xsw_share xsw_empty xc_precharge}
place p {vdd_tie xref_cas xcb_replica {spread xout xref xcb_source xkick} xout_cas* xsw_off}

#---------------------------------------- fine ramp source
block xi2 {OUT VO EN e2 ENB e2b IREF IBFIN T0 T0 T1 T1 T2 T2 T3 T3}
mos xinv_p0      p trim_n0     T0          VDD        1     0.15
mos xinv_n0      n trim_n0     T0          VSS        0.5   0.15
mos xinv_p1      p trim_n1     T1          VDD        1     0.15
mos xinv_n1      n trim_n1     T1          VSS        0.5   0.15
mos xinv_p2      p trim_n2     T2          VDD        1     0.15
mos xinv_n2      n trim_n2     T2          VSS        0.5   0.15
mos xinv_p3      p trim_n3     T3          VDD        1     0.15
mos xinv_n3      n trim_n3     T3          VSS        0.5   0.15
res xr_ref         IREF        ref_gate                1     213   3
mos xref_cas     n ref_gate    IREF        ref_mid    4     0.5
mos xref         n ref_mid     ref_gate    VSS        2     2     46 1 2
mos xdac1_cas    n mirror_gate IREF        dac1_mid   2     0.5
mos xdac1_fixed  n dac1_mid    ref_gate    VSS        2     2     15 1 2
mos xdac1_bit3   n dac1_mid    dac1_gate3  VSS        2     2     8  1 2
mos xdac1_bit2   n dac1_mid    dac1_gate2  VSS        2     2     4  1 2
mos xdac1_bit1   n dac1_mid    dac1_gate1  VSS        2     2     2  1 2
mos xdac1_29     n dac1_mid    dac1_gate0  VSS        2     2
mos xdac1_on_n0  n dac1_gate0  T0          ref_gate   0.5   0.15
mos xdac1_on_p0  p dac1_gate0  trim_n0     ref_gate   0.5   0.15
mos xdac1_off0   n dac1_gate0  trim_n0     VSS        0.5   0.15
mos xdac1_on_n1  n dac1_gate1  T1          ref_gate   0.5   0.15
mos xdac1_on_p1  p dac1_gate1  trim_n1     ref_gate   0.5   0.15
mos xdac1_off1   n dac1_gate1  trim_n1     VSS        0.5   0.15
mos xdac1_on_n2  n dac1_gate2  T2          ref_gate   0.5   0.15
mos xdac1_on_p2  p dac1_gate2  trim_n2     ref_gate   0.5   0.15
mos xdac1_off2   n dac1_gate2  trim_n2     VSS        0.5   0.15
mos xdac1_on_n3  n dac1_gate3  T3          ref_gate   0.5   0.15
mos xdac1_on_p3  p dac1_gate3  trim_n3     ref_gate   0.5   0.15
mos xdac1_off3   n dac1_gate3  trim_n3     VSS        0.5   0.15
mos xmirror      p mirror_gate mirror_gate VDD        2     2     23 1 2
mos xdac2_fixed  p out_gate    mirror_gate VDD        2     2     15 1 2
mos xdac2_bit3   p out_gate    dac2_gate3  VDD        2     2     8  1 2
mos xdac2_bit2   p out_gate    dac2_gate2  VDD        2     2     4  1 2
mos xdac2_bit1   p out_gate    dac2_gate1  VDD        2     2     2  1 2
mos xdac2_29     p out_gate    dac2_gate0  VDD        2     2
mos xdac2_on_n0  n dac2_gate0  T0          mirror_gate 0.5  0.15
mos xdac2_on_p0  p dac2_gate0  trim_n0     mirror_gate 0.5  0.15
mos xdac2_off0   p dac2_gate0  T0          VDD        0.5   0.15
mos xdac2_on_n1  n dac2_gate1  T1          mirror_gate 0.5  0.15
mos xdac2_on_p1  p dac2_gate1  trim_n1     mirror_gate 0.5  0.15
mos xdac2_off1   p dac2_gate1  T1          VDD        0.5   0.15
mos xdac2_on_n2  n dac2_gate2  T2          mirror_gate 0.5  0.15
mos xdac2_on_p2  p dac2_gate2  trim_n2     mirror_gate 0.5  0.15
mos xdac2_off2   p dac2_gate2  T2          VDD        0.5   0.15
mos xdac2_on_n3  n dac2_gate3  T3          mirror_gate 0.5  0.15
mos xdac2_on_p3  p dac2_gate3  trim_n3     mirror_gate 0.5  0.15
mos xdac2_off3   p dac2_gate3  T3          VDD        0.5   0.15
mos xcb_source   p cas_bias    mirror_gate VDD        2     2     23 1 2
mos xcb_replica  n cas_bias    cas_bias    cas_res    5.33  0.9
res xr_cas         cas_res     VSS                     1     150   3
cap xc_cas         cas_bias    VSS                     32    32
mos xdiode_cas   n out_gate    cas_bias    diode_mid  5.33  0.9
mos xdiode       n diode_mid   out_gate    VSS        8     1     2
mos xout         n out_mid     out_gate    VSS        8     1     12
mos xout_cas     n OUT         cas_gate    out_mid    32    0.9
cap xc_out_gate    out_gate    VSS                     32    32
mos xsw_on       n cas_gate    EN          cas_bias   16    0.15
mos xsw_off      n cas_gate    ENB         VSS        8     0.15
mos xsw_share    n precharge   EN          cas_gate   2     0.15
mos xsw_fill     p precharge   EN          VDD        1     0.15
cap xc_precharge   precharge   VSS                     6     6
mos xkick        n ENB         out_gate    ENB        2     1     7

place n {xinv_n0 xinv_n1 xinv_n2 xinv_n3 xr_ref xref_cas xdac1_cas
    {spread xref xdac1_fixed xdac1_bit3 xdac1_bit2 xdac1_bit1 xdac1_29}
    xdac1_on_n0 xdac1_off0 xdac1_on_n1 xdac1_off1 xdac1_on_n2 xdac1_off2 xdac1_on_n3 xdac1_off3
    xdac2_on_n0 xdac2_on_n1 xdac2_on_n2 xdac2_on_n3
    xcb_replica xr_cas xc_cas xdiode_cas {spread xout xdiode xkick} xout_cas* xc_out_gate}
place p {xinv_p0 xinv_p1 xinv_p2 xinv_p3 xdac1_on_p0 xdac1_on_p1 xdac1_on_p2 xdac1_on_p3
    {spread xmirror xcb_source xdac2_fixed xdac2_bit3 xdac2_bit2 xdac2_bit1 xdac2_29}}

#===============================================================================
# Units and elements
#===============================================================================
proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

# Fewest fingers that keep each finger under finger_max and on the grid
proc fingers {width} {
    set count [expr {int(ceil($width / $::finger_max - 1e-9))}]
    while {abs($width / $count * 200.0 - round($width / $count * 200.0)) > 1e-6} {
        incr count
    }
    return $count
}

# A unit is what the placement order names: one copy of an M device (or a
# group of copies), or one of the UNITS a device is split into.
proc mos_units {dev} {
    dict with dev {}
    set units_out {}
    if {$l < 0.26} {
        # Short gates have their poly contacts on alternate sides once there
        # is more than one finger, so each finger is drawn on its own.
        set copies [expr {$m > 1 ? $m : $units}]
        set unit_width [expr {$w * $m / double($copies)}]
        set count [fingers $unit_width]
        set finger [list [grid [expr {$unit_width / $count}]] 1]
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend units_out [lrepeat $count $finger]
        }
    } elseif {$m > 1} {
        set split [fingers $w]
        for {set done 0} {$done < $m} {incr done $group} {
            set count [expr {min($group, $m - $done)}]
            lappend units_out [list [list [grid [expr {$w / $split}]] [expr {$count * $split}]]]
        }
    } else {
        set count [fingers [expr {$w / double($units)}]]
        for {set copy 0} {$copy < $units} {incr copy} {
            lappend units_out [list [list [grid [expr {$w / $units / $count}]] $count]]
        }
    }
    return $units_out
}

set queue [dict create]
foreach dev $devices {
    set key "[dict get $dev block]/[dict get $dev name]"
    set ::device($key) $dev
    lappend ::dev_order $key
    switch [dict get $dev kind] {
        n - p   { dict set queue $key [mos_units $dev] }
        default { dict set queue $key [list [list {}]] }
    }
}

proc take {key} {
    set list [dict get $::queue $key]
    if {[llength $list] == 0} { error "no unit of $key left" }
    dict set ::queue $key [lrange $list 1 end]
    return [list $key [lindex $list 0]]
}

# Interleave the units of several devices so that each is spread evenly
proc spread {keys} {
    set slots {}
    foreach key $keys {
        set count [llength [dict get $::queue $key]]
        for {set i 0} {$i < $count} {incr i} {
            lappend slots [list [expr {($i + 0.5) / $count}] $key]
        }
    }
    set result {}
    foreach slot [lsort -real -index 0 [lsort -unique $slots]] {
        lappend result [take [lindex $slot 1]]
    }
    return $result
}

proc row_of {key} {
    set kind [dict get $::device($key) kind]
    if {$kind eq "t"} { return [dict get $::device($key) row] }
    return [expr {$kind eq "p" ? "p" : "n"}]
}

#===============================================================================
# Placement
#===============================================================================
# Each band is an NMOS row, a channel and a PMOS row. The comparator, the
# phase latch and the coarse source share the lower band, so CMP stays short,
# and the fine source has the upper band to itself.
set bands {
    {xcmp xcmp/xpre xcmp/xthr xphase xi1}
    {xi2}
}

proc element_width {key unit} {
    set dev $::device($key)
    switch [dict get $dev kind] {
        n - p {
            lassign $unit w nf
            return [expr {2.15 + $nf * ([dict get $dev l] + 0.29)}]
        }
        r { return [expr {[dict get $dev l] / [dict get $dev segments] + 4.16 + 2.0}] }
        c { return [expr {[dict get $dev w] + 1.86 + 3.4}] }
        t { return 1.4 }
    }
}

set first_x [dict create]

proc put_unit {row key unit} {
    foreach element $unit { put $row $key $element }
}

proc put {row key unit} {
    set x [dict get $::cursor $row]
    if {![dict exists $::first_x $key]} { dict set ::first_x $key $x }
    dict lappend ::elements $row [list $key $unit $x]
    dict set ::cursor $row [grid [expr {$x + [element_width $key $unit]}]]
}

set block_x0 [dict create]
set band_elements {}
set band_end {}

foreach band $bands {
    set elements {n {} p {}}
    set cursor   {n 0.0 p 0.0}
    foreach name $band {
        set start [expr {max([dict get $cursor n], [dict get $cursor p]) + 2.0}]
        dict set block_x0 $name $start
        dict set cursor n $start
        dict set cursor p $start
        foreach item $order {
            lassign $item owner row items
            if {$owner ne $name} continue
            foreach entry $items {
                if {[lindex $entry 0] eq "at"} {
                    # line up with a device already placed in the other row
                    set x [dict get $::first_x $name/[lindex $entry 1]]
                    dict set cursor $row [expr {max([dict get $cursor $row], $x)}]
                } elseif {[lindex $entry 0] eq "spread"} {
                    set keys [lmap local [lrange $entry 1 end] {string cat $name / $local}]
                    foreach pick [spread [lsort -unique $keys]] { put_unit $row {*}$pick }
                } elseif {[lindex $entry 0] eq "from"} {
                    # NMOS units of another block, placed in a gap of this one.
                    # A PMOS unit would keep its own block's row height.
                    set other [lindex $entry 1]
                    foreach local [lrange $entry 2 end] {
                        if {[string index $local end] eq "*"} {
                            set key $other/[string range $local 0 end-1]
                            while {[llength [dict get $queue $key]]} { put_unit $row {*}[take $key] }
                        } else {
                            put_unit $row {*}[take $other/$local]
                        }
                    }
                } elseif {[string index $entry end] eq "*"} {
                    set key $name/[string range $entry 0 end-1]
                    while {[llength [dict get $queue $key]]} { put_unit $row {*}[take $key] }
                } else {
                    put_unit $row {*}[take $name/$entry]
                }
            }
        }
        # Units not named above follow in table order
        foreach key $dev_order {
            if {[dict get $device($key) block] ne $name} continue
            while {[llength [dict get $queue $key]]} { put_unit [row_of $key] {*}[take $key] }
        }
    }
    lappend band_elements $elements
    lappend band_end [expr {max([dict get $cursor n], [dict get $cursor p]) + 1.0}]
}

#===============================================================================
# Drawing helpers
#===============================================================================
# Row frame: y_abs = row_y + row_dir * y_local, local y grows toward the channel
proc Y {local} { return [expr {$::row_y + $::row_dir * $local}] }

# A dry run draws nothing and only collects the terminals
set dry 0

proc paint_box {layer x1 y1 x2 y2} {
    if {$::dry} return
    set xa [grid [expr {min($x1, $x2)}]]; set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]; set yb [grid [expr {max($y1, $y2)}]]
    box values {*}[lmap v [list $xa $ya $xb $yb] {expr {round($v * 200)}}]
    paint $layer
}

# Box in row-local y
proc lbox {layer x1 y1 x2 y2} { paint_box $layer $x1 [Y $y1] $x2 [Y $y2] }

set via_size  {via1 0.26 via2 0.28 via3 0.32}
set via_metal {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}

proc via {type x y} {
    set half [expr {[dict get $::via_size $type] / 2.0}]
    lassign [dict get $::via_metal $type] lower upper
    paint_box $lower [expr {$x - $half}] [expr {$y - $half - 0.05}] [expr {$x + $half}] [expr {$y + $half + 0.05}]
    set wide [expr {max($half + 0.025, 0.165)}]
    paint_box $upper [expr {$x - $wide}] [expr {$y - $half - 0.05}] [expr {$x + $wide}] [expr {$y + $half + 0.05}]
    paint_box $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack from metal1 or metal2 up to metal4
proc stack {from x y} {
    if {$from eq "metal1"} { via via1 $x $y }
    via via2 $x $y
    via via3 $x $y
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
}

set cells [dict create]

proc device_cell {generator args} {
    set key [list $generator {*}$args]
    if {$::dry} { return "" }
    if {![dict exists $::cells $key]} {
        # The generator names cells by a short hash, which can repeat, so each
        # cell is renamed after its own parameters.
        set made [magic::gencell_makecell sky130::$generator {*}$args]
        set kind [dict get {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet
            sky130_fd_pr__res_high_po_0p35 res sky130_fd_pr__cap_mim_m3_1 mim} $generator]
        set size [dict filter $args key w l nf]
        set name [string map {. p} "revramp_core_${kind}_[join [dict values $size] _]"]
        if {[dict exists $args viasrc]} { append name _thin }
        cellname rename $made $name
        dict set ::cells $key $name
    }
    return [dict get $::cells $key]
}

proc place_cell {cell x y {orient 0}} {
    if {$::dry} { return {0 0 0 0} }
    set xi [expr {round($x * 200)}]
    set yi [expr {round($y * 200)}]
    box values $xi $yi $xi $yi
    getcell $cell child 0 0 $orient
    return [lmap v [box values] {expr {$v / 200.0}}]
}

proc unplace {} { if {!$::dry} delete }

set stubs {}
proc stub {net x y} {
    lappend ::stubs [list $net $x $y $::row]
}

proc rail_net {} { return [expr {$::row eq "n" ? "VSS" : "VDD"}] }
set rail_y -1.4

#===============================================================================
# Elements
#===============================================================================
proc draw_mos {key unit x0} {
    set dev $::device($key)
    dict with dev {}
    lassign $unit fw nf
    set pitch [expr {$l + 0.29}]
    set rail [rail_net]

    # drain never sits on the rail, so a device with a drain there is turned
    if {$d eq $rail && $s ne $rail} { lassign [list $d $s] s d }

    set xs  [expr {$x0 + 0.35}]
    set x00 [expr {$x0 + 0.9}]
    set xn  [expr {$x00 + $nf * $pitch}]
    set xd  [expr {$xn + 0.55}]
    set xc  [expr {$x00 + $nf * $pitch / 2.0}]

    # Devices hang from the channel side of the row, which keeps the drain and
    # gate wires short, and the rail is reached from wherever the source is.
    set base $::row_y
    set lift [grid [expr {$::row_top - 0.55 - $fw}]]
    set ::row_y [expr {$base + $::row_dir * $lift}]
    set rail_y [expr {$::rail_y - $lift}]

    set model [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set contacts [expr {$kind eq "n" ? "topc 1 botc 0" : "topc 0 botc 1"}]

    # A single-finger NMOS drain on a quiet net keeps its metal1 only near
    # its via, which takes most of the strip coupling off that net.
    if {$kind eq "n" && $nf == 1 && $d in $::quiet} { lappend contacts viasrc -20 }
    set cell [device_cell sky130_fd_pr__$model w $fw l $l nf $nf guard 0 {*}$contacts]

    # NMOS diffusion starts 0.13 above the cell box, PMOS ends 0.31 below it
    set box [place_cell $cell $xc 0]
    unplace
    if {$kind eq "n"} {
        set shift [expr {[Y 0] - ([lindex $box 1] + 0.13)}]
    } else {
        set shift [expr {[Y 0] - ([lindex $box 3] - 0.31)}]
    }
    place_cell $cell $xc [grid $shift]

    # gate bar
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set g0 [expr {$x00 + 0.5 * $pitch}]
    set gl [expr {$x00 + ($nf - 0.5) * $pitch}]
    lbox metal1 [expr {$g0 - $half}] [expr {$fw + 0.16}] [expr {$gl + $half}] [expr {$fw + 0.5}]
    set xg [expr {$x00 + (($nf - 1) / 2 + 0.5) * $pitch}]

    if {$d eq $rail && $s eq $rail && $g eq $rail} {
        # dummy: every strip joins the gate bar and the source strap
        lbox metal1 [expr {$x00 - 0.115}] [expr {$fw + 0.16}] [expr {$xn + 0.115}] [expr {$fw + 0.5}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xi [expr {$x00 + $i * $pitch}]
            lbox metal1 [expr {$xi - 0.115}] [expr {$fw - 0.1}] [expr {$xi + 0.115}] [expr {$fw + 0.3}]
        }
        set d_strips {}
    } else {
        set d_strips {}
        for {set i 1} {$i <= $nf} {incr i 2} { lappend d_strips [expr {$x00 + $i * $pitch}] }
    }

    # source pads below the diffusion
    set s_last $x00
    for {set i 0} {$i <= $nf} {incr i 2} {
        set xi [expr {$x00 + $i * $pitch}]
        lbox metal1 [expr {$xi - 0.13}] -0.56 [expr {$xi + 0.13}] 0.05
        via via1 $xi [Y -0.37]
        set s_last $xi
    }
    lbox metal2 [expr {$xs - 0.14}] -0.56 [expr {$s_last + 0.13}] -0.18

    # drain pads at the top of the diffusion
    if {[llength $d_strips]} {
        foreach xi $d_strips { via via1 $xi [Y [expr {$fw - 0.19}]] }
        lbox metal2 [expr {[lindex $d_strips 0] - 0.13}] [expr {$fw - 0.38}] [expr {$xd + 0.14}] $fw
    }

    # source
    if {$s eq $rail} {
        lbox metal2 [expr {$xs - 0.14}] $rail_y [expr {$xs + 0.14}] -0.18
        via via1 $xs [Y $rail_y]
    } else {
        terminal $s $xs -0.37 metal2
    }

    # drain and gate
    if {[llength $d_strips]} {
        terminal $d $xd [expr {$fw - 0.19}] metal2
        via via1 $xg [Y [expr {$fw + 0.33}]]
        terminal $g $xg [expr {$fw + 0.33}] metal2
    }
    set ::row_y $base
}

# A terminal reaches the channel: on metal2 from the NMOS row, through a
# stack and on metal4 from the PMOS row.
proc terminal {net x ylocal from} {
    if {$::row eq "p"} { stack $from $x [Y $ylocal] }
    stub $net $x [Y $ylocal]
}

proc draw_res {key x0} {
    set dev $::device($key)
    dict with dev {}
    set piece [grid [expr {$l / double($segments)}]]
    set cell [device_cell sky130_fd_pr__res_high_po_0p35 w $w l $piece guard 0]
    set span [expr {$piece + 4.16}]
    set xa [expr {$x0 + 1.0}]
    set xb [expr {$xa + $span}]
    set top [expr {$::top_n - 0.5}]
    set pitch [expr {$w + 1.0}]
    set ys {}
    for {set i 0} {$i < $segments} {incr i} {
        set yc [expr {$top - $w / 2.0 - $i * $pitch}]
        lappend ys $yc
        place_cell $cell [expr {($xa + $xb) / 2.0}] [Y $yc] 90
    }

    # series links at alternate ends
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xj [expr {$i % 2 == 0 ? $xb - 1.0 : $xa + 1.0}]
        lbox metal1 [expr {$xj - 0.2}] [lindex $ys $i] [expr {$xj + 0.2}] [lindex $ys $i+1]
    }

    # ends
    set xt [expr {$xa + 0.5}]
    lbox metal1 [expr {$xt - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xt + 0.2}] [expr {[lindex $ys 0] + 0.2}]
    via via1 $xt [Y [lindex $ys 0]]
    stub $a $xt [Y [lindex $ys 0]]

    set yl [lindex $ys end]
    set xt [expr {$segments % 2 == 0 ? $xa + 1.5 : $xb - 0.5}]
    lbox metal1 [expr {$xt - 0.2}] [expr {$yl - 0.2}] [expr {$xt + 0.2}] [expr {$yl + 0.2}]
    via via1 $xt [Y $yl]
    if {$b eq [rail_net]} {
        lbox metal2 [expr {$xt - 0.14}] $::rail_y [expr {$xt + 0.14}] $yl
        via via1 $xt [Y $::rail_y]
    } else {
        stub $b $xt [Y $yl]
    }
}

proc draw_cap {key x0} {
    set dev $::device($key)
    dict with dev {}
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set box [place_cell $cell 0 0]
    unplace
    lassign $box bx1 by1 bx2 by2
    # metal3 keeps 1.34 um from the plates
    set left [expr {$x0 + 2.2}]
    set ytop [Y [expr {$::top_n - 0.8}]]
    set box [place_cell $cell [grid [expr {$left - $bx1}]] [grid [expr {$ytop - $by2}]]]
    lassign $box bx1 by1 bx2 by2

    # top plate: metal4 out to the left, down to metal2 and up to the channel
    set yc [grid [expr {($by1 + $by2) / 2.0}]]
    set xt [expr {$x0 + 0.5}]
    paint_box metal4 [expr {$xt - 0.2}] [expr {$yc - 0.5}] [expr {$bx1 + 2.0}] [expr {$yc + 0.5}]
    stack metal2 $xt $yc
    stub $top $xt $yc

    # bottom plate to the rail through a metal3 tab on the right
    if {$bottom ne [rail_net]} { error "$key: bottom plate must be on the rail" }
    set xv [expr {$bx2 + 0.5}]
    set yr [Y $::rail_y]
    paint_box metal3 [expr {$bx2 - 0.5}] [expr {$yr - 0.25}] [expr {$xv + 0.2}] [expr {max($yr + 0.25, $by1 + 0.5)}]
    via via2 $xv [Y $::rail_y]
    via via1 $xv [Y $::rail_y]
}

proc draw_tie {key x0} {
    set net [dict get $::device($key) net]
    set x [expr {$x0 + 0.7}]
    if {$::row eq "p"} {
        stack metal1 $x [Y $::rail_y]
    } else {
        via via1 $x [Y $::rail_y]
    }
    stub $net $x [Y $::rail_y]
}

#===============================================================================
# Rows
#===============================================================================
load revramp_core -quiet
box values 0 0 0 0
snap internal

# tallest parts of each row, local y
proc row_top {row} {
    set top 0.0
    foreach element [dict get $::elements $row] {
        lassign $element key unit
        if {[dict get $::device($key) kind] in {n p}} {
            set top [expr {max($top, [lindex $unit 0] + 0.55)}]
        }
    }
    return $top
}

proc draw_row {row y dir} {
    set ::row $row
    set ::row_top [expr {$row eq "n" ? $::top_n : $::top_p}]
    set ::row_y $y
    set ::row_dir $dir
    foreach element [dict get $::elements $row] {
        lassign $element key unit x0
        set owner [dict get $::device($key) block]
        if {$row eq "p" && [dict exists $::p_row_of $owner]} {
            set ::row_y [dict get $::p_row_of $owner]
        }
        switch [dict get $::device($key) kind] {
            n - p { draw_mos $key $unit $x0 }
            r     { draw_res $key $x0 }
            c     { draw_cap $key $x0 }
            t     { draw_tie $key $x0 }
        }
    }
}

#===============================================================================
# Channel
#===============================================================================
# Tracks are given to nets from left to right, each on the lowest free track.
# The comparator's high-impedance nets keep the tracks on either side empty,
# which takes most of the coupling off them.
set quiet {xcmp/xthr/DET xcmp/xthr/DETB xcmp/OUTP xcmp/OUTN}

# The comparator's slow nets take the tracks next to the NMOS row first, which
# shortens the most of their wires. The tail goes first too, because its stubs
# from the input pair would otherwise cross both outputs.
set first {xcmp/xthr/DET xcmp/xpre/TAIL xcmp/OUTP xcmp/OUTN cmp xcmp/xthr/DETB xcmp/xthr/MIRROR}

proc plan_tracks {stubs} {
    set spans [dict create]
    foreach s $stubs {
        lassign $s net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net x} $::trunk_x {
        if {[dict exists $spans $net]} { dict set spans $net [list [lindex [dict get $spans $net] 0] $x] }
    }
    set order [lmap start [lsort -real -index 0 [lmap net [dict keys $spans] {
        list [lindex [dict get $spans $net] 0] $net}]] {lindex $start 1}]
    set order [concat [lmap net $::first {expr {[dict exists $spans $net] ? $net : [continue]}}] \
        [lmap net $order {expr {$net in $::first ? [continue] : $net}}]]

    set taken [dict create]
    set tracks [dict create]
    set count 0
    foreach net $order {
        lassign [dict get $spans $net] lo hi
        set reach [expr {$net in $::quiet ? 1 : 0}]
        for {set track $reach} {1} {incr track} {
            set free 1
            for {set u [expr {$track - $reach}]} {$u <= $track + $reach} {incr u} {
                if {![dict exists $taken $u]} continue
                foreach span [dict get $taken $u] {
                    lassign $span a b
                    if {$a < $hi + 1.0 && $b > $lo - 1.0} { set free 0 }
                }
            }
            if {$free} break
        }
        for {set u [expr {$track - $reach}]} {$u <= $track + $reach} {incr u} {
            dict lappend taken $u [list $lo $hi]
        }
        dict set tracks $net [list $track $lo $hi]
        set count [expr {max($count, $track + $reach + 1)}]
    }
    return [list $tracks $count]
}

#===============================================================================
# Rails
#===============================================================================
proc rail {y x1 x2 diff contact} {
    paint_box metal1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    paint_box $diff [expr {$x1 + 0.2}] [expr {$y - 0.25}] [expr {$x2 - 0.2}] [expr {$y + 0.25}]
    paint_box locali [expr {$x1 + 0.2}] [expr {$y - 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.17}]
    paint_box $contact [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    paint_box viali [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
}

#===============================================================================
# Bands
#===============================================================================
proc track_y {track} { return [expr {$::channel_y0 + $track * $::track_pitch}] }

proc band_rows {} {
    set ::top_n [expr {max([row_top n], 5.5)}]
    set ::top_p [row_top p]
}

# The PMOS rows sit above the channel, whose height is known only once the
# terminals are, so a dry run of every band comes first.
set band_stubs {}
set dry 1
foreach elements $band_elements {
    band_rows
    set p_row_of [dict create]
    set stubs {}
    draw_row n 0.0 1
    draw_row p 0.0 -1
    lappend band_stubs $stubs
}
set dry 0

# Nets found in more than one band run on to a metal4 trunk at the right
set seen [dict create]
foreach stubs $band_stubs {
    foreach net [lsort -unique [lmap s $stubs {lindex $s 0}]] { dict incr seen $net }
}
set trunk_x [dict create]
set x [expr {[tcl::mathfunc::max {*}$band_end] + 1.0}]
dict for {net count} $seen {
    if {$count < 2 || $net in {VDD VSS}} continue
    dict set trunk_x $net $x
    set x [expr {$x + 1.0}]
}
set vss_x [expr {$x + 0.5}]
set vdd_x [expr {$x + 2.0}]

set trunk_ys  [dict create]
set port_at   [dict create]
set terminals 0

# MIM caps hang below the NMOS rail, which the band under them must clear
proc band_drop {} {
    set drop 2.0
    foreach element [dict get $::elements n] {
        set dev $::device([lindex $element 0])
        if {[dict get $dev kind] eq "c"} {
            set drop [expr {max($drop, [dict get $dev l] + 3.0 - $::top_n)}]
        }
    }
    return $drop
}

foreach elements $band_elements band $bands x_end $band_end stubs $band_stubs {
    band_rows
    set base [expr {[info exists band_top] ? [grid [expr {$band_top + 2.3 + 1.5 + [band_drop]}]] : 0.0}]
    lassign [plan_tracks $stubs] tracks track_count
    set channel_y0 [expr {$base + $top_n + 0.8}]

    # extent of each block's PMOS devices
    set p_span [dict create]
    foreach element [dict get $elements p] {
        lassign $element key unit x
        set owner [dict get $device($key) block]
        set right [expr {$x + [element_width $key $unit]}]
        if {[dict exists $p_span $owner]} {
            lassign [dict get $p_span $owner] left far
            set x [expr {min($left, $x)}]
            set right [expr {max($far, $right)}]
        }
        dict set p_span $owner [list $x $right]
    }

    # Each block's PMOS row sits just above the highest track that passes its
    # PMOS devices. Tracks that end before them may run on under the well.
    set p_row_of [dict create]
    set block_x1 [dict create]
    foreach name $band next [lrange $band 1 end] {
        set x1 [expr {$next eq "" ? $x_end : [dict get $block_x0 $next] - 1.0}]
        dict set block_x1 $name $x1
        lassign [dict get $p_span $name] p_x0 p_x1
        set top 0
        dict for {net info} $tracks {
            lassign $info track lo hi
            if {$hi + 1.0 > $p_x0 && $lo - 1.0 < $p_x1} {
                set top [expr {max($top, $track)}]
            }
        }
        dict set p_row_of $name [grid [expr {[track_y $top] + 0.8 + $top_p}]]
    }

    set stubs {}
    draw_row n $base 1
    draw_row p $base -1
    incr terminals [llength $stubs]

    dict for {net info} $tracks {
        lassign $info track lo hi
        set y [track_y $track]
        set hw [expr {$::track_width / 2.0}]
        set reach [expr {max(0.25, 0.45 - ($hi - $lo) / 2.0)}]
        paint_box metal3 [expr {$lo - $reach}] [expr {$y - $hw}] [expr {$hi + $reach}] [expr {$y + $hw}]
        if {[dict exists $trunk_x $net]} {
            via via3 [dict get $trunk_x $net] $y
            dict lappend trunk_ys $net $y
        }
        if {$net ni {VDD VSS} && ![dict exists $port_at $net]} { dict set port_at $net [list $lo $y] }
    }

    foreach s $stubs {
        lassign $s net x y row
        set ty [track_y [lindex [dict get $tracks $net] 0]]
        if {$row eq "n"} {
            paint_box metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$ty + 0.2}]
            via via2 $x $ty
        } else {
            paint_box metal4 [expr {$x - 0.17}] $y [expr {$x + 0.17}] [expr {$ty - 0.2}]
            via via3 $x $ty
        }
    }

    # VSS rail, out to its trunk
    set row_y $base; set row_dir 1
    set y [Y $rail_y]
    rail $y -1.0 $x_end psd psc
    paint_box metal1 $x_end [expr {$y - 0.5}] [expr {$vss_x + 0.3}] [expr {$y + 0.5}]
    stack metal1 $vss_x $y
    dict lappend trunk_ys VSS $y
    if {![dict exists $port_at VSS]} { dict set port_at VSS [list 0.0 $y] }

    # VDD rail and well in steps, one for each block, joined in the gaps
    set row_dir -1
    set previous ""
    foreach name $band {
        set row_y [dict get $p_row_of $name]
        set x0 [expr {[dict get $block_x0 $name] - 1.0}]
        set x1 [dict get $block_x1 $name]
        rail [Y $rail_y] $x0 $x1 nsd nsc
        paint_box nwell [expr {$x0 - 0.5}] [Y -2.3] [expr {$x1 + 0.5}] [Y [expr {$top_p + 0.4}]]
        if {$previous ne ""} {
            paint_box metal1 [expr {$x0 - 1.0}] [Y $rail_y] $x0 $previous
            paint_box metal1 [expr {$x0 - 1.0}] [expr {$previous - 0.5}] $x0 [expr {$previous + 0.5}]
        }
        set previous [Y $rail_y]
        if {![dict exists $port_at VDD]} { dict set port_at VDD [list $x0 $previous] }
    }
    paint_box metal1 $x_end [expr {$previous - 0.5}] [expr {$vdd_x + 0.3}] [expr {$previous + 0.5}]
    stack metal1 $vdd_x $previous
    dict lappend trunk_ys VDD $previous

    set band_top [tcl::mathfunc::max {*}[dict values $p_row_of]]
}

#===============================================================================
# Trunks
#===============================================================================
dict set trunk_x VSS $vss_x
dict set trunk_x VDD $vdd_x
dict for {net ys} $trunk_ys {
    set x [dict get $trunk_x $net]
    paint_box metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

#===============================================================================
# Ports
#===============================================================================
set ports {VDD VSS VC VO VCM VANT CRST CLKP PR RUN T0 T1 T2 T3 IBPRE IBTHR IBCRS IBFIN S STB Q1 Q2}
set index 0
foreach port $ports {
    incr index
    lassign [dict get $port_at $port] x y
    set layer [expr {$port in {VDD VSS} ? "metal1" : "metal3"}]
    box values {*}[lmap v [list [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]] {expr {round($v * 200)}}]
    label $port c $layer
    port make $index
}

select top cell
puts "revramp_core: $terminals terminals, box [lmap v [box values] {expr {$v / 200.0}}] um"
writeall force
gds write revramp_core.gds
quit -noprompt
