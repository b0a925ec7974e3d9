# GDS writer

# Write the GDS of the cell named in the environment
set cell $env(CELL)
load $cell -silent
gds write $env(OUT)
puts "gds: wrote $env(OUT)"
quit -noprompt
