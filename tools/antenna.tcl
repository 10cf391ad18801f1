# Magic reports antenna violations as feedback areas, not as output lines, so
# the script prints their count and each one's text after the check.
set cell $::env(ANTENNA_CELL)
load $cell
select top cell
extract do local
extract all
feedback clear
antennacheck
set errors [feedback count]
puts "antenna errors = $errors"
for {set index 0} {$index < $errors} {incr index} {
    feedback find $index
}
quit -noprompt
