# Statistical bathtub of the link model at 10 and 5 Gb/s (log10 BER against the phase from the
# clock phase, in UI), from link_model --bathtub FILE (blocks of rows rate_gbps,t_ui,log10_ber
# separated by two blank lines: index 0 = 10 Gb/s, index 1 = 5 Gb/s).
# gnuplot -e "csv='bathtub.csv'; png='doc/bathtub.png'; title='...'" benches/plot_bathtub.gp
if (!exists("csv")) csv = 'bathtub.csv'
if (!exists("png")) png = 'doc/bathtub.png'
if (!exists("title")) title = 'Link model bathtub (noise and RJ)'
set terminal pngcairo size 640,400 font ",10" noenhanced
set output png
set datafile separator ","
set title title
set xlabel "phase from the clock phase (UI)"
set ylabel "log10 BER"
set grid
set xrange [-1:1]
set yrange [-16:0]
set arrow from -1,-12 to 1,-12 nohead dt 2 lc rgb "#888888"
plot csv index 0 using 2:3 with lines lw 2 lc rgb "#1f77b4" title "10 Gb/s (RJ 1 ps)", \
     csv index 1 using 2:3 with lines lw 2 lc rgb "#d62728" title "5 Gb/s, tap off (RJ 2 ps)"
