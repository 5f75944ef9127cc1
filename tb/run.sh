#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

channels=${1:-1}
case $channels in
    '' | *[!0-9]* | 0*) echo "the channel count must be a whole number from 1, not '$channels'" >&2; exit 1 ;;
esac

out=build/tb/channels_$channels
rtl=$(sed 's|^|rtl/|' rtl/sources.txt)
mkdir -p "$out"
rm -f "$out"/*.vvp "$out"/*.log

# both benches are compiled from rtl/ here, never from build/rtl, so a patched source is what runs
iverilog -g2012 -s channel_control_tb -P channel_control_tb.CHANNELS="$channels" -o "$out/bench.vvp" $rtl \
    tb/channel_model.sv tb/channel_control_tb.sv
iverilog -g2012 -s channel_control_reset_tb -P channel_control_reset_tb.CHANNELS="$channels" -o "$out/reset.vvp" $rtl \
    tb/channel_model.sv tb/channel_control_reset_tb.sv

run() {
    if ! vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1; then
        cat "$out/$1.log"
        echo "vvp failed on $1.vvp" >&2
        exit 1
    fi
    cat "$out/$1.log"
}

# the figure must be the log's last line, so a bench that stops early has none
figure() {
    if ! tail -n 1 "$out/$1.log" | grep -Eq "^$2 = [0-9]+\$"; then
        echo "no $2 line at the end of $out/$1.log" >&2
        exit 1
    fi
}

run bench
run reset
figure bench failures
figure reset unknown_outputs
