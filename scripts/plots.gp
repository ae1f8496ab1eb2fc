# Datasheet plots, called by scripts/plots.tcl as
# gnuplot -c scripts/plots.gp KIND PNG FOOTNOTE ARGUMENTS...

kind = ARG1
set terminal pngcairo size 640,400 noenhanced font 'sans,10'
set output ARG2
set label 1 ARG3 at screen 0.99, 0.02 right font 'sans,8' textcolor 'gray40'
set bmargin 4.5
set grid lc 'gray85'
set key box opaque

if (kind eq 'track') {
    # label and path pairs, one a corner
    set title 'Track response, pins to sampling capacitors'
    set xlabel 'Frequency (Hz)'
    set ylabel '|H| (dB)'
    set logscale x
    set xrange [10e6:40e9]
    set format x '%.0s%c'
    set key bottom left
    set arrow 1 from 1575.42e6, graph 0 to 1575.42e6, graph 1 nohead dt 2 lc 'gray40'
    set label 2 '1575.42 MHz' at 1575.42e6, graph 0.05 offset 0.5, 0 font 'sans,8'
    set offsets 0, 0, graph 0.05, 0
    plot for [i = 4:ARGC:2] ARGV[i + 1] using 1:2 with lines lw 2 title ARGV[i]
}

if (kind eq 'held') {
    # path, frequency in Hz, then amplitude, phase and offset of the fit in V and rad
    frequency = real(ARGV[5])
    amplitude = real(ARGV[6])
    phase = real(ARGV[7])
    offset = real(ARGV[8])
    fit(t) = 1e3 * (amplitude * cos(2 * pi * frequency * t * 1e-6 + phase) + offset)
    set title sprintf('Held output and its sine fit at %.4g MHz', frequency / 1e6)
    set xlabel 'Time (us)'
    set ylabel 'Held differential output (mV)'
    set key top right
    set samples 2000
    stats ARGV[4] using ($1 * 1e6) nooutput
    set xrange [STATS_min:STATS_max]
    set yrange [*:*] noextend
    set offsets 0, 0, graph 0.25, graph 0.05
    plot ARGV[4] using ($1 * 1e6):($2 * 1e3) with points pt 7 ps 0.6 lc 'black' title 'held samples', \
        fit(x) with lines lw 1.5 lc 'red' \
        title sprintf('fit: %.2f mV, %.3f rad, offset %.2f mV', 1e3 * amplitude, phase, 1e3 * offset)
}

if (kind eq 'histogram') {
    # values.csv of signoff, row name, its limit and its unit
    file = ARGV[4]
    row = ARGV[5]
    limit = real(ARGV[6])
    unit = ARGV[7]
    set datafile separator comma
    pick(column_value) = (strcol(1) eq row) ? column_value : NaN
    stats file using (pick($3)) nooutput
    count = STATS_records
    low = (STATS_min < limit) ? STATS_min : limit
    high = (STATS_max > limit) ? STATS_max : limit
    bins = ceil(sqrt(count))
    width = (STATS_max > STATS_min) ? (STATS_max - STATS_min) / bins : ((STATS_max != 0) ? abs(STATS_max) / 10 : 1)
    bin(value) = width * floor(value / width) + width / 2
    set title sprintf('%s, %d values', row, count)
    set xlabel sprintf('Value (%s)', unit)
    set ylabel 'Count'
    set xrange [low - width:high + width]
    set yrange [0:*]
    set offsets 0, 0, graph 0.1, 0
    if (count <= 60) { set ytics 1 }
    set style fill solid 0.5 border lc 'black'
    set boxwidth width * 0.9
    set key off
    set arrow 1 from limit, graph 0 to limit, graph 1 nohead dt 2 lw 2 lc 'red'
    set label 2 sprintf('limit %g %s', limit, unit) at limit, graph 0.94 right offset -0.5, 0 textcolor 'red'
    plot file using (bin(pick($3))):(1) smooth frequency with boxes lc 'steelblue'
}

if (kind eq 'gain') {
    # "frequency_hz gain_db" lines, drawn in MHz
    set title 'Conversion gain against input frequency'
    set xlabel 'Input frequency (MHz)'
    set ylabel 'Conversion gain (dB)'
    set key off
    set offsets 0, 0, graph 0.05, graph 0.05
    plot ARGV[4] using ($1 / 1e6):2 with linespoints pt 7 ps 0.5 lw 1.5 lc 'steelblue'
}
