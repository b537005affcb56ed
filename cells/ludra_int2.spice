* Second integrator: OTA2, its CMFB, switches and ludra_cap2; samples v1 in phi2, transfers in phi1
.subckt ludra_int2 v1p v1n v2p v2n o2p o2n vcm vcmi ibp ibn
+ phi1 phi1b phi2 phi2b pre preb s2t t2t s2b s2bb r2b r2bb vdd vss

* The OTA drives o2p and o2n, which the level above ties to v2p and v2n; the loops bench opens them there.
xota hn hp o2p o2n cmc vcmb ibp ibn vdd vss ludra_ota
xcmfb v2p v2n vcm vcmb cmc phi1 phi1b phi2 phi2b pre preb vdd vss ludra_cmfb

xcap tap bap tan ban hp v2p hn v2n ludra_cap2

* coupling capacitors sample v1 straight
xap_v bap v1p s2b s2bb vdd vss ludra_tg
xan_v ban v1n s2b s2bb vdd vss ludra_tg
xap_cm bap vcm r2b r2bb vdd vss ludra_tg
xan_cm ban vcm r2b r2bb vdd vss ludra_tg
xap_s tap vcmi s2t vss ludra_swn
xan_s tan vcmi s2t vss ludra_swn
xap_t tap hp t2t vss ludra_swn
xan_t tan hn t2t vss ludra_swn

* precharge of the integrating capacitors (outputs go to vcm in the CMFB)
xhp_pre hp vcmi pre vss ludra_swn
xhn_pre hn vcmi pre vss ludra_swn

* Wire loads. The drawn first integrator shows these on its own nets (gp, v1p, cmc, vcmb and the
* Cin plates), so its twin takes them as they are, with the plate nets scaled by 15/12 units.
cw_hp hp vss 262f ; gp less its share to gn
cw_hn hn vss 262f ; gn less its share to gp
cw_hpn hp hn 87f ; gp to gn
cw_v2p v2p vss 333f ; v1p less its share to v1n
cw_v2n v2n vss 333f ; v1n less its share to v1p
cw_v2pn v2p v2n 136f ; v1p to v1n
cw_bap bap vss 220f ; binp, 176 fF for 12 units
cw_ban ban vss 220f ; binn
cw_tap tap vss 190f ; tinp, 153 fF for 12 units
cw_tan tan vss 190f ; tinn
cw_cmc cmc vss 189f ; cmc as drawn
cw_vcmb vcmb vss 69f ; vcmb as drawn
.ends ludra_int2
