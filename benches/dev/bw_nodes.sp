* bw_nodes testbench: -3 dB frequency of each node along the x path

* ======================================================================
* bw_nodes.sp  x-path poles node by node
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=1
.param ydc=0.2 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

* Each figure is the frequency where that node has fallen 3 dB from its
* value at 100 kHz, so it holds every pole before the node as well.
.control
ac dec 100 100k 2G
let f = real(frequency)
let vi   = mag(v(xdut.xpa) - v(xdut.xna))
let vsum = mag(v(xdut.xcore.sp) - v(xdut.xcore.sn))
let vsq2 = mag(v(xdut.xcore.sq2))
let vsq1 = mag(v(xdut.xcore.sq1))
let vtin = mag(v(xdut.tin))
let vout = mag(v(out))
foreach node vi vsum vsq2 vsq1 vtin vout
  let h = {$node}/{$node}[0]
  let k = 0
  let found = 0
  repeat 500
    if found eq 0
      if h[k] lt 0.7071
        let found = f[k-1] + (f[k] - f[k-1])*(h[k-1] - 0.7071)/(h[k-1] - h[k])
      end
    end
    let k = k + 1
  end
  let {$node}_mhz = found/1e6
end
echo "vi_mhz = $&vi_mhz"
echo "vsum_mhz = $&vsum_mhz"
echo "vsq2_mhz = $&vsq2_mhz"
echo "vsq1_mhz = $&vsq1_mhz"
echo "vtin_mhz = $&vtin_mhz"
echo "vout_mhz = $&vout_mhz"
.endc
.end
