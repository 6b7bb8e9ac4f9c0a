# LEF of the macro, run by make layout from build/lef
gds readonly true
gds flatten false
gds read ../gds/yelmir.gds
load yelmir
select top cell
port makeall
lef write yelmir -hide
quit -noprompt
