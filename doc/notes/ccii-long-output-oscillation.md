# Long output devices made the CCII slow and rang an open X

## What we saw
In the first attempt at better copy matching the push and pull devices went to L = 0.5 um
(8 x 0.5 um PMOS, 4.5 x 0.5 um NMOS) at 25 uA idle. The ccii bench
(`signoff sim signoff/invel.toml ccii --corner typical,slow,fast`) gave a Y-to-X phase at 21.5 MHz of
-18.6 deg at idle and -28.7 / -40.4 deg at +70 / -70 uA at typical, abs(Z_X) of 230 ohm, and a light-load
margin of -72 deg. The open-X step test swung by about 0.5 V peak to peak, so the open loop oscillated.

## Cause
The gates of the longer devices load both drive nodes. Node `a` now carries three 8 x 0.5 um push gates
and the sense copy, and the pull gate diode drives three 4.5 x 0.5 um gates with a 1:3 mirror, so its
pole fell to a few hundred MHz. The heavy-load loop then crossed at 40 MHz, and with X open the loop
gain stayed above 0 dB past the pull-drive pole.

## What we kept
Nothing of this sizing. The later attempts keep the push device short (L = 0.2 um), lengthen only
the pull device, whose gate sits on a diode node, and keep the 1:2 pull mirror and 40 uA idle current.
