current_design lane
set tx_word_earliest_ps_old 20
set tx_word_latest_ps 400
