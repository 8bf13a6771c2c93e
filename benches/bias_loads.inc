* the blocks that the bias generator feeds, powered as during the bias start step of the wake-up:
* network in reset, eld idle, decision held high, the dac's steering input left to the deck

vhold_rst rst_s 0 {vdd}
rhold_rst rst_s rst 1k
vhold_d d_s 0 {vdd}
rhold_d d_s d 1k
vhold_db db_s 0 0
rhold_db db_s db 1k

vload_cm load_cm 0 {vicm}
rload_inp load_cm load_inp 50
rload_inn load_cm load_inn 50

xload_net load_inp load_inn load_xp load_xn load_op load_on rst avdd 0 sabnet
xload_amp load_xp load_xn load_op load_on load_cmc ib_amp en avdd 0 amp
xload_cmfb load_op load_on load_cmc ib_cmfb en avdd 0 cmfb
xload_eld load_op load_on load_sp load_sn d db ib_eld steer avdd 0 eld
xload_dac dac_xp dac_xn d db ib_dac_load en steer avdd 0 dac
vload_xp dac_xp load_xp 0
vload_xn dac_xn load_xn 0
vload_dac ib_dac_load ib_dac 0
