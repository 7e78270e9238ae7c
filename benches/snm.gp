# Hold butterfly plot

# Take the run folder, corner, hold figure and PNG file from make plots
run = ARG1
corner = ARG2
hold = ARG3
set terminal pngcairo size 700,700
set output ARG4

# Axes of inverter 1, with inverter 2 mirrored
set title sprintf("Hold butterfly of bitcell_sl at %s, hold_mv = %s mV", corner, hold) noenhanced
set xlabel "Input of inverter 1, output of inverter 2 (V)"
set ylabel "Output of inverter 1, input of inverter 2 (V)"
set size square
set grid
set key top right

# Draw both curves and the largest square of each lobe
plot run."/inverter1.txt" using 1:2 with lines linewidth 2 title "inverter 1", \
     run."/inverter2.txt" using 2:1 with lines linewidth 2 title "inverter 2, mirrored", \
     run."/lobes.txt" using ($2 + $4 / 2):($3 + $4 / 2):($4 / 2):($4 / 2) with boxxyerror title "largest squares"
