* ----------------------------------------------------------------------------
* bias.spice   bias reference, filtered lines and feeds of the channel
* ----------------------------------------------------------------------------
* A self-biased reference over res_bias makes every bias current from VDD.
* Its nfets run in weak inversion, 4 leaves against 32, so its current
* follows absolute temperature over the resistor. Every pfet leaf runs at
* 1 uA: the core's two on vbp, and the CSA's tail of 41 with the four feeds
* on vbp_q. The feeds make the sink, cascode, VREF and VRESET lines.
*
* A line that a mirror of high ratio copies, or that drives the input pair,
* carries its diode's noise into the CSA's input. Each such line therefore
* reaches the CSA through a filter of a few GOhm into 40 MIM units: a pfet
* leaf whose gate sits on a replica leaf fed with about 10 pA, so that its
* resistance holds over temperature and process. While the reference
* starts, hold is low and a bypass leaf joins each line to its raw node.

.include "../build/spice/mirror_core_p.spice"
.include "../build/spice/mirror_bias_p.spice"
.include "../build/spice/mirror_bias_n.spice"
.include "../build/spice/res_bias.spice"
.include "../build/spice/res_reference.spice"
.include "../build/spice/res_reset.spice"

.subckt bias VDD VSS TAIL VREF VRESET BIAS_SINK BIAS_CASCODE

* ---- Reference core ----------------------------------------------------------
Xmirror_core   vbp vbn vbp VDD VDD mirror_core_p
Xmirror_n      vbn start vbn VSS VSS mirror_bias_n
Xres_core      core_source VSS VSS res_bias
Xwide_1          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_2          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_3          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_4          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_5          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_6          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_7          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_8          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_9          vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_10         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_11         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_12         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_13         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_14         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_15         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_16         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_17         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_18         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_19         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_20         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_21         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_22         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_23         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_24         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_25         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_26         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_27         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_28         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_29         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_30         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_31         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xwide_32         vbp            vbn            core_source    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Feeds on the filtered gate ----------------------------------------------
Xmirror_p      TAIL sink_raw cascode_raw vref_raw VRESET vbp_q VDD VDD mirror_bias_p

* ---- Start-up ------------------------------------------------------------------
* With no current in the core, vbn sits at VSS, the stack of 64 pfet leaves
* pulls start high and the kick leaf pulls vbp down until the core runs.
* Once it runs, the four leaves of mirror_bias_n on start sink 1 uA against
* the stack's few hundred nA, start falls and the kick leaf turns off. The
* stack's current is the start-up's only draw in operation.
Xpull_1          pull_1         vbn            VDD            VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_2          pull_2         vbn            pull_1         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_3          pull_3         vbn            pull_2         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_4          pull_4         vbn            pull_3         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_5          pull_5         vbn            pull_4         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_6          pull_6         vbn            pull_5         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_7          pull_7         vbn            pull_6         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_8          pull_8         vbn            pull_7         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_9          pull_9         vbn            pull_8         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_10         pull_10        vbn            pull_9         VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_11         pull_11        vbn            pull_10        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_12         pull_12        vbn            pull_11        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_13         pull_13        vbn            pull_12        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_14         pull_14        vbn            pull_13        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_15         pull_15        vbn            pull_14        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_16         pull_16        vbn            pull_15        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_17         pull_17        vbn            pull_16        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_18         pull_18        vbn            pull_17        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_19         pull_19        vbn            pull_18        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_20         pull_20        vbn            pull_19        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_21         pull_21        vbn            pull_20        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_22         pull_22        vbn            pull_21        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_23         pull_23        vbn            pull_22        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_24         pull_24        vbn            pull_23        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_25         pull_25        vbn            pull_24        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_26         pull_26        vbn            pull_25        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_27         pull_27        vbn            pull_26        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_28         pull_28        vbn            pull_27        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_29         pull_29        vbn            pull_28        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_30         pull_30        vbn            pull_29        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_31         pull_31        vbn            pull_30        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_32         pull_32        vbn            pull_31        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_33         pull_33        vbn            pull_32        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_34         pull_34        vbn            pull_33        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_35         pull_35        vbn            pull_34        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_36         pull_36        vbn            pull_35        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_37         pull_37        vbn            pull_36        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_38         pull_38        vbn            pull_37        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_39         pull_39        vbn            pull_38        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_40         pull_40        vbn            pull_39        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_41         pull_41        vbn            pull_40        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_42         pull_42        vbn            pull_41        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_43         pull_43        vbn            pull_42        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_44         pull_44        vbn            pull_43        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_45         pull_45        vbn            pull_44        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_46         pull_46        vbn            pull_45        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_47         pull_47        vbn            pull_46        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_48         pull_48        vbn            pull_47        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_49         pull_49        vbn            pull_48        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_50         pull_50        vbn            pull_49        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_51         pull_51        vbn            pull_50        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_52         pull_52        vbn            pull_51        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_53         pull_53        vbn            pull_52        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_54         pull_54        vbn            pull_53        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_55         pull_55        vbn            pull_54        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_56         pull_56        vbn            pull_55        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_57         pull_57        vbn            pull_56        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_58         pull_58        vbn            pull_57        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_59         pull_59        vbn            pull_58        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_60         pull_60        vbn            pull_59        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_61         pull_61        vbn            pull_60        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_62         pull_62        vbn            pull_61        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_63         pull_63        vbn            pull_62        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xpull_64         start          vbn            pull_63        VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xkick            vbp            start          VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xstart_cap_1     VSS            start          VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xstart_cap_2     VSS            start          VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xstart_cap_3     VSS            start          VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xstart_cap_4     VSS            start          VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xinvert_p        start_bar      start          VDD            VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xinvert_n        start_bar      start          VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Hold ------------------------------------------------------------------------
* start_slow rides up with VDD on ten MIM units and is held high while
* start is. A leaf gated by delta, which rises only once the reference
* string carries its current, then drains it at tens of pA, so hold rises
* some milliseconds after the supply and the bias have settled and the
* filters close on settled lines.
Xslow_up         start_slow     start_bar      VDD            VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xslow_sink       start_slow     delta          VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xslow_cap_1      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_2      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_3      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_4      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_5      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_6      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_7      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_8      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_9      start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xslow_cap_10     start_slow     VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xhold_p          hold           start_slow     VDD            VDD          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xhold_n          hold           start_slow     VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Filter of the pfet gate, to VDD -----------------------------------------
Xfilter_p_replica filter_p_gate  filter_p_gate  vbp            vbp          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_p_sink   filter_p_gate  vbn            delta          VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xfilter_p_pseudo vbp_q          filter_p_gate  vbp            vbp          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_p_bypass vbp_q          hold           vbp            vbp          sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_p_cap_1  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_2  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_3  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_4  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_5  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_6  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_7  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_8  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_9  vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_10 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_11 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_12 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_13 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_14 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_15 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_16 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_17 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_18 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_19 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_20 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_21 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_22 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_23 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_24 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_25 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_26 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_27 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_28 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_29 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_30 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_31 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_32 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_33 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_34 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_35 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_36 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_37 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_38 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_39 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_p_cap_40 vbp_q          VDD            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84

* ---- Sink line, one stack of 22 nfet_m leaves at 1 uA -------------------------
* The CSA's sinks are stacks of eight leaves on this line, so each carries
* about 22 / 8 of the feed, 23 uA a side.
Xsink_1          sink_raw       sink_raw       sink_1         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_2          sink_1         sink_raw       sink_2         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_3          sink_2         sink_raw       sink_3         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_4          sink_3         sink_raw       sink_4         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_5          sink_4         sink_raw       sink_5         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_6          sink_5         sink_raw       sink_6         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_7          sink_6         sink_raw       sink_7         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_8          sink_7         sink_raw       sink_8         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_9          sink_8         sink_raw       sink_9         VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_10         sink_9         sink_raw       sink_10        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_11         sink_10        sink_raw       sink_11        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_12         sink_11        sink_raw       sink_12        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_13         sink_12        sink_raw       sink_13        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_14         sink_13        sink_raw       sink_14        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_15         sink_14        sink_raw       sink_15        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_16         sink_15        sink_raw       sink_16        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_17         sink_16        sink_raw       sink_17        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_18         sink_17        sink_raw       sink_18        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_19         sink_18        sink_raw       sink_19        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_20         sink_19        sink_raw       sink_20        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_21         sink_20        sink_raw       sink_21        VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xsink_22         sink_21        sink_raw       VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Filter of the sink line -------------------------------------------------
Xfilter_sink_replica filter_sink_gate filter_sink_gate sink_raw       sink_raw     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_sink_sink filter_sink_gate vbn            delta          VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xfilter_sink_pseudo BIAS_SINK      filter_sink_gate sink_raw       sink_raw     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_sink_bypass BIAS_SINK      hold           sink_raw       sink_raw     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_sink_cap_1 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_2 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_3 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_4 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_5 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_6 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_7 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_8 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_9 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_10 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_11 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_12 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_13 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_14 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_15 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_16 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_17 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_18 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_19 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_20 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_21 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_22 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_23 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_24 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_25 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_26 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_27 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_28 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_29 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_30 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_31 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_32 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_33 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_34 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_35 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_36 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_37 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_38 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_39 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_sink_cap_40 BIAS_SINK      VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84

* ---- Cascode line, two nfet_m diodes at 1 uA ----------------------------------
Xcascode_1       cascode_raw    cascode_raw    cascode_mid    VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xcascode_2       cascode_mid    cascode_mid    VSS            VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* ---- Filter of the cascode line ----------------------------------------------
Xfilter_cascode_replica filter_cascode_gate filter_cascode_gate cascode_raw    cascode_raw  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_cascode_sink filter_cascode_gate vbn            delta          VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xfilter_cascode_pseudo BIAS_CASCODE   filter_cascode_gate cascode_raw    cascode_raw  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_cascode_bypass BIAS_CASCODE   hold           cascode_raw    cascode_raw  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_cascode_cap_1 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_2 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_3 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_4 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_5 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_6 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_7 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_8 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_9 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_10 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_11 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_12 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_13 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_14 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_15 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_16 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_17 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_18 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_19 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_20 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_21 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_22 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_23 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_24 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_25 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_26 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_27 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_28 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_29 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_30 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_31 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_32 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_33 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_34 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_35 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_36 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_37 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_38 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_39 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_cascode_cap_40 BIAS_CASCODE   VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84

* ---- References ------------------------------------------------------------
* Each 1 uA feed runs through a pfet diode into res_nd leaves, 62 for VREF
* and 91 for VRESET. The diode's voltage falls with temperature and the
* strings' drop rises, so VREF stays near 1.6 V from -40 C to 85 C and
* VRESET sits 0.2 V above it. VRESET has a string of its own because the
* reset gate couples the CSA output into it, which through a shared string
* would move VREF too. delta, 58 segments up VREF's string, is 0.4 V and
* proportional to absolute temperature.
Xdiode_ref       reference_top  reference_top  vref_raw       vref_raw     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xres_reference reference_top delta VSS VSS res_reference
Xdiode_reset     reset_top      reset_top      VRESET         VRESET       sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xres_reset     reset_top VSS VSS res_reset

* ---- Filter of VREF ----------------------------------------------------------
Xfilter_ref_replica filter_ref_gate filter_ref_gate vref_raw       vref_raw     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_ref_sink filter_ref_gate vbn            delta          VSS          sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xfilter_ref_pseudo VREF           filter_ref_gate vref_raw       vref_raw     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_ref_bypass VREF           hold           vref_raw       vref_raw     sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
Xfilter_ref_cap_1 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_2 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_3 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_4 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_5 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_6 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_7 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_8 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_9 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_10 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_11 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_12 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_13 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_14 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_15 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_16 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_17 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_18 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_19 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_20 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_21 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_22 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_23 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_24 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_25 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_26 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_27 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_28 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_29 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_30 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_31 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_32 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_33 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_34 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_35 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_36 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_37 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_38 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_39 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
Xfilter_ref_cap_40 VREF           VSS            sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84

.ends bias
