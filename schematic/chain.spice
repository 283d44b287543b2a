* ============================================================================
* chain.spice                       tapered driver of one leg gate
* ============================================================================

* Stages 3 and 4 pull down through footers on EN, and a small PMOS on EN lifts
* their outputs when EN is low, so the leg gate rests high whatever the
* doubler holds. A NAND in the path skewed the duty by several percent at
* ss_hot. A wide footer behaves almost like VSS, and two adjacent gated
* stages cancel what is left. The footer nodes rest at VDD with EN low,
* where nothing can pull them down.
* Every stage is 1.2 times the study's size. The drawn chain at the study's
* size fell below 90 % of VDD at the leg gate under the ring's top speed at
* ff_cold, which left a gap in the tuning range. The last NMOS is 1.44 times
* the taper's width (1.2 twice): the extracted chain lengthens the leg gate's
* high time at ss_hot near the top of VCTRL, where it multiplies a small
* difference between its input's pulses into a difference between the two
* leg gates, and the stronger pull-down shortens the high time there.
* Stage 2 is wider than the taper gives and has a P/N ratio of 2.1. Near the
* ring's top speed the chain multiplies any stretch of the high time, and
* stage 2 stretched it most (4.5 % at 4.1 GHz at ss, 1.08 V, -40 C). At 2.3
* the leg gates lost their swing at the top of VCTRL at ff_cold, sf, fs and
* ff at 1.08 V and 85 C; at 1.9 they lost it at fs instead.
.subckt chain IN OUT EN VDD VSS

* stages 1 and 2
XM1  N1   IN   VDD  VDD sg13_lv_pmos w=13.9u  l=0.13u ng=10 m=1
XM2  N1   IN   VSS  VSS sg13_lv_nmos w=7.2u   l=0.13u ng=5  m=1
XM3  N2   N1   VDD  VDD sg13_lv_pmos w=16u    l=0.13u ng=8  m=1
XM4  N2   N1   VSS  VSS sg13_lv_nmos w=7.8u   l=0.13u ng=6  m=1

* stages 3 and 4, gated
XM5  N3   N2   VDD  VDD sg13_lv_pmos w=18.2u  l=0.13u ng=10 m=1
XM6  N3   N2   F3   VSS sg13_lv_nmos w=7.9u   l=0.13u ng=5  m=1
XM7  N4   N3   VDD  VDD sg13_lv_pmos w=27.03u l=0.13u ng=17 m=1
XM8  N4   N3   F4   VSS sg13_lv_nmos w=11.76u l=0.13u ng=6  m=1

* footers, pull-ups and footer clamps
XM9  F3   EN   VSS  VSS sg13_lv_nmos w=47.52u l=0.13u ng=24 m=1
XM10 F4   EN   VSS  VSS sg13_lv_nmos w=70.56u l=0.13u ng=36 m=1
XM11 N3   EN   VDD  VDD sg13_lv_pmos w=1u     l=0.13u ng=1  m=1
XM12 N4   EN   VDD  VDD sg13_lv_pmos w=1u     l=0.13u ng=1  m=1
XM13 F3   EN   VDD  VDD sg13_lv_pmos w=0.5u   l=0.13u ng=1  m=1
XM14 F4   EN   VDD  VDD sg13_lv_pmos w=0.5u   l=0.13u ng=1  m=1

* stages 5 and 6
* Each is drawn as two devices, so that each half has its own gate contact;
* on the R and C extraction the single contact kept the leg gates under 90 %
* of VDD at the ring's top speed at ff_cold.
XM15 N5   N4   VDD  VDD sg13_lv_pmos w=20.04u l=0.13u ng=12 m=1
XM16 N5   N4   VSS  VSS sg13_lv_nmos w=8.7u   l=0.13u ng=6  m=1
XM19 N5   N4   VDD  VDD sg13_lv_pmos w=20.04u l=0.13u ng=12 m=1
XM20 N5   N4   VSS  VSS sg13_lv_nmos w=8.7u   l=0.13u ng=6  m=1
XM17 OUT  N5   VDD  VDD sg13_lv_pmos w=30.9u  l=0.13u ng=15 m=1
XM18 OUT  N5   VSS  VSS sg13_lv_nmos w=18.62u l=0.13u ng=7  m=1
XM21 OUT  N5   VDD  VDD sg13_lv_pmos w=28.84u l=0.13u ng=14 m=1
XM22 OUT  N5   VSS  VSS sg13_lv_nmos w=18.62u l=0.13u ng=7  m=1

.ends chain
