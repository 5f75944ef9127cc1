Auto-zero switch resistance at low supply
=========================================

The first run of ``make crossings`` gave an auto-zero phase margin of 58.8 degrees at ss, 1.62 V, 0 C with the
passives low, against 60 degrees, while every other crossing and corner stayed above 72 degrees. The same bench
on the extracted OTA (``signoff sim benches/crossings.toml stability --corner ss_1v62_0c_low``) read 57.5 degrees,
with the loop's unity gain at 97 kHz and its phase there at -122 degrees.

Saux was a minimum transmission gate (nfet and pfet, 0.42 um by 0.15 um). With ``out`` and ``h`` near ``vref``
(0.72 V) the nfet's source sits 0.72 V above its body, so its threshold rises to about 0.8 V and it keeps about
0.1 V of overdrive at 1.62 V, while the pfet has about 0.72 V of source-gate voltage and is barely on. The
on-resistance of well over 100 kOhm, with Ch of 6 pF, put a pole within a factor of two of the loop's unity-gain
frequency, and the low passives corner raised that frequency through the smaller Cc and degeneration resistor.

Saux and its copy Sr were widened to 1 um. The pole moves up by 2.4 times and the same bench reads 86.2 degrees.
Sr takes the same charge as Saux, so the extra charge stays common to the aux pair's two inputs.

The slow pole had also left ``h`` short of settled at the end of the four auto-zero cycles at ss_cold. The
30-sample offset run there (``signoff sim signoff/channel.toml offset --corner ss_cold``) read 1.87 mV at 3 sigma
before the change and 0.96 mV after it.
