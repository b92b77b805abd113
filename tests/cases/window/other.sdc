current_design norvane_top
set tx_word_earliest_ps 20
set tx_word_latest_ps 410 ;# a wider budget
