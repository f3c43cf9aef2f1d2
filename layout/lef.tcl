# LEF abstract of an assembled IP from its GDS: the labelled pins as drawn,
# everything else under OBS. The cell comes from the environment (CELL).
set cell $::env(CELL)
drc off
gds readonly true
gds read $cell.gds
load $cell
select top cell
port makeall
port vdd use power
port vss use ground
port vdd class inout
port vss class inout
lef write $cell.lef -hide
puts "wrote [file join [pwd] $cell.lef]"
quit -noprompt
