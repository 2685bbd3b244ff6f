# Eye at the summing node from a lane run: (sump - sumn) folded over two UI.
# gnuplot -e "dat='lane.dat'; png='eye_sum.png'; t0=20e-9; ui=100e-12; ctr=23.5e-12; title='...'" benches/plot_eye.gp
# dat is the lane deck's wrdata file (columns named in its first line); t0 is where the settled
# window starts; ctr is the eye centre mod UI (lane_measure's eye_centre_ps), placed at one UI.
if (!exists("dat")) dat = 'lane.dat'
if (!exists("png")) png = 'eye_sum.png'
if (!exists("t0")) t0 = 20e-9
if (!exists("ui")) ui = 100e-12
if (!exists("ctr")) ctr = 0
if (!exists("title")) title = 'Eye at the summing node'
set terminal pngcairo size 640,400 font ",10" noenhanced
set output png
set title title
set xlabel "time in the eye (ps)"
set ylabel "SUMP - SUMN (mV)"
set grid
set xrange [0:2*ui*1e12]
fold(t) = (t - ctr + ui) - 2*ui*floor((t - ctr + ui)/(2*ui))
plot dat using (column("time") >= t0 ? fold(column("time"))*1e12 : NaN):((column("sump")-column("sumn"))*1e3) \
     every ::1 with dots lc rgb "#1f77b4" notitle
