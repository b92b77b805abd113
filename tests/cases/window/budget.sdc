current_design lane
set serial_period 500

# Serialiser input window
set tx_word_earliest_ps 20
set tx_word_latest_ps 400

set_output_delay -max [expr {$serial_period - $tx_word_latest_ps}] [get_ports {tx_word[*]}]
