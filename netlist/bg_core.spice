* Bandgap core

.subckt bg_core VCC VSS OUT12 LV1 LV2 LV3 VBP LOOP_OK

xpnp LV1 E2 VSS bg_pnp
xres OUT12 LV1 LV3 LV2 E2 VSS bg_res
xota LV2 LV1 OUT12 TAIL VBP VBN VBT HOLD LOOP_OK XHOLD ENDB VCC VSS bg_ota
* the start-up's boost switch takes the latched boost end, not LOOP_OK itself
xstart VBP VBN TAIL LV2 LV3 ENDB HOLD XHOLD VCC VSS bg_start

* estimated wire loads (remove when drawn)
cwire_out12 OUT12 VSS 20f
cwire_lv1 LV1 VSS 10f
cwire_lv2 LV2 VSS 10f
cwire_lv3 LV3 VSS 10f
cwire_vbp VBP VSS 20f
cwire_vbn VBN VSS 10f
cwire_vbt VBT VSS 10f
cwire_tail TAIL VSS 10f
cwire_hold HOLD VSS 5f
cwire_xhold XHOLD VSS 5f
cwire_endb ENDB VSS 5f
cwire_loop_ok LOOP_OK VSS 10f

.ends bg_core
