# Training trace of the link model: the codes that lane_ctrl applies, word by word (one word =
# 32 bits), from link_model --trace FILE (CSV: word,ofs_code,tap_code,lat_code,err_code,
# latency_score,state).
# gnuplot -e "csv='trace.csv'; png='doc/training.png'; title='...'" benches/plot_training.gp
if (!exists("csv")) csv = 'trace.csv'
if (!exists("png")) png = 'doc/training.png'
if (!exists("title")) title = 'Link model training (lane_ctrl)'
set terminal pngcairo size 640,400 font ",10" noenhanced
set output png
set datafile separator ","
set key autotitle columnhead outside right
set title title
set xlabel "word clocks (32 bits each)"
set ylabel "code"
set y2label "sequencer state"
set y2range [0:9]   # states 0..8 (SIG_CHECK is 8)
set yrange [0:128]   # OFS is 7 bits (0..127); TAP, LAT and ERR 6 bits (0..63)
set ytics nomirror
set y2tics 1
set grid
plot csv using 1:2 with steps lw 1.5 title "OFS", \
     csv using 1:3 with steps lw 1.5 title "TAP", \
     csv using 1:4 with steps lw 1.5 title "LAT", \
     csv using 1:5 with steps lw 1.5 title "ERR", \
     csv using 1:7 axes x1y2 with steps lw 1 dt 2 lc rgb "#444444" title "state"
