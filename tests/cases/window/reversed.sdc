current_design lane
set tx_word_earliest_ps 400
set tx_word_latest_ps 20
