# Channel loss, model and ngspice: |S21| in dB against frequency.
# gnuplot -e "csv='channel_loss.csv'; png='channel_loss.png'" benches/plot_channel.gp
# channel_loss.csv (f_ghz, model_s21_db, spice_s21_db) is written by benches/channel.sh in its
# run folder; doc/channel_loss.png is a copy of that plot.
if (!exists("csv")) csv = 'channel_loss.csv'
if (!exists("png")) png = 'channel_loss.png'
set terminal pngcairo size 640,400 font ",10" noenhanced
set output png
set datafile separator ","
set title "Backplane channel: |S21| between 100 ohm differential terminations"
set xlabel "frequency (GHz)"
set ylabel "|S21| (dB)"
set grid
set key bottom left
set xrange [0:20]
set yrange [-60:0]
set arrow from 5,-60 to 5,0 nohead dt 2 lc rgb "gray"
plot csv using 1:2 skip 1 with lines lw 2 lc rgb "#1f77b4" title "C++ RLGC model", \
     csv using 1:3 skip 1 with points pt 7 ps 0.4 lc rgb "#d62728" title "SPICE channel (ngspice .ac)"
