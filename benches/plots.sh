#!/usr/bin/env bash
# The link model's plots for doc/: bathtub at 10 and 5 Gb/s and the training trace, from one
# block-figure directory (a model or lane bench run's $SIGNOFF_DIR/blocks), with gnuplot.
#   bash benches/plots.sh BLOCKS_DIR "caption words (run, corner)"
# Runs build/bin/link_model (make model first) with the codes in force and writes doc/bathtub.png
# and doc/training.png; the CSV files stay in build/plots/.
set -euo pipefail
cd "$(dirname "$0")/.."
blocks=${1:?usage: benches/plots.sh BLOCKS_DIR CAPTION}
caption=${2:?usage: benches/plots.sh BLOCKS_DIR CAPTION}
command -v gnuplot >/dev/null || { echo "plots.sh: gnuplot is missing (Debian package gnuplot-nox)" >&2; exit 1; }
mkdir -p build/plots
./build/bin/link_model --blocks "$blocks" --bits 1000000 --no-reach \
    --bathtub build/plots/bathtub.csv --trace build/plots/trace.csv > build/plots/link_model.out
grep -E '^(ctle_code|tap_code|lat_code|hmargin_10g_ui|hmargin_5g_ui|ctle_code_5g|bits_10g) = ' build/plots/link_model.out
gnuplot -e "csv='build/plots/bathtub.csv'; png='doc/bathtub.png'; title='Link model bathtub, $caption'" benches/plot_bathtub.gp
gnuplot -e "csv='build/plots/trace.csv'; png='doc/training.png'; title='lane_ctrl training in the link model, $caption'" benches/plot_training.gp
echo "wrote doc/bathtub.png and doc/training.png"
