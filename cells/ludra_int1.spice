* First integrator: OTA1, its CMFB, switches and ludra_cap1; samples in phi1, transfers in phi2
.subckt ludra_int1 inp inn v2p v2n trefp trefn v1p v1n o1p o1n vcm vcmi ibp ibn
+ phi1 phi1b phi2 phi2b pre preb s1t t1t s1b s1bb r1b r1bb s1in s1inb
+ s1tp s1tpb s1tn s1tnb s1tq t1tq s1bq s1bqb r1bq r1bqb vdd vss

* OTA and common-mode loop (gp is the virtual ground that feeds v1p). The OTA drives o1p and o1n,
* which the level above ties to v1p and v1n; the loops bench opens them there to inject.
xota gn gp o1p o1n cmc vcmb ibp ibn vdd vss ludra_ota
xcmfb v1p v1n vcm vcmb cmc phi2 phi2b phi1 phi1b pre preb vdd vss ludra_cmfb

xcap tinp binp tinn binn tfbp bfbp tfbn bfbn tqap bqap tqan bqan tqbp bqbp tqbn bqbn
+ gp v1p gn v1n ludra_cap1

* input capacitors: input in normal mode, reference straight or crossed in test mode
xinp_in binp inp s1in s1inb vdd vss ludra_tg
xinn_in binn inn s1in s1inb vdd vss ludra_tg
xinp_tp binp trefp s1tp s1tpb vdd vss ludra_tg
xinn_tp binn trefn s1tp s1tpb vdd vss ludra_tg
xinp_tn binp trefn s1tn s1tnb vdd vss ludra_tg
xinn_tn binn trefp s1tn s1tnb vdd vss ludra_tg
xinp_cm binp vcm r1b r1bb vdd vss ludra_tg
xinn_cm binn vcm r1b r1bb vdd vss ludra_tg
xinp_s tinp vcmi s1t vss ludra_swn
xinn_s tinn vcmi s1t vss ludra_swn
xinp_t tinp gp t1t vss ludra_swn
xinn_t tinn gn t1t vss ludra_swn

* feedback capacitors sample v2 crossed
xfbp_v bfbp v2n s1b s1bb vdd vss ludra_tg
xfbn_v bfbn v2p s1b s1bb vdd vss ludra_tg
xfbp_cm bfbp vcm r1b r1bb vdd vss ludra_tg
xfbn_cm bfbn vcm r1b r1bb vdd vss ludra_tg
xfbp_s tfbp vcmi s1t vss ludra_swn
xfbn_s tfbn vcmi s1t vss ludra_swn
xfbp_t tfbp gp t1t vss ludra_swn
xfbn_t tfbn gn t1t vss ludra_swn

* damping, fixed part, samples v1 crossed
xqap_v bqap v1n s1b s1bb vdd vss ludra_tg
xqan_v bqan v1p s1b s1bb vdd vss ludra_tg
xqap_cm bqap vcm r1b r1bb vdd vss ludra_tg
xqan_cm bqan vcm r1b r1bb vdd vss ludra_tg
xqap_s tqap vcmi s1t vss ludra_swn
xqan_s tqan vcmi s1t vss ludra_swn
xqap_t tqap gp t1t vss ludra_swn
xqan_t tqan gn t1t vss ludra_swn

* damping, part parked at vcm and vcmi in test mode to raise Q
xqbp_v bqbp v1n s1bq s1bqb vdd vss ludra_tg
xqbn_v bqbn v1p s1bq s1bqb vdd vss ludra_tg
xqbp_cm bqbp vcm r1bq r1bqb vdd vss ludra_tg
xqbn_cm bqbn vcm r1bq r1bqb vdd vss ludra_tg
xqbp_s tqbp vcmi s1tq vss ludra_swn
xqbn_s tqbn vcmi s1tq vss ludra_swn
xqbp_t tqbp gp t1tq vss ludra_swn
xqbn_t tqbn gn t1tq vss ludra_swn

* precharge of the integrating capacitors (outputs go to vcm in the CMFB)
xgp_pre gp vcmi pre vss ludra_swn
xgn_pre gn vcmi pre vss ludra_swn
.ends ludra_int1
