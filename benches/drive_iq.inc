* ======================================================================
* drive_iq.inc  x, yi and yq sources, each pin through 1 kohm
* ======================================================================

* Each deck defines vdd's source and these parameters before the include:
* xdc, xamp, fx, phx, xac (x), yidc, yiamp (yi, a sine), yqdc, yqamp
* (yq, a cosine) and fy, all differential.

.param cm = 0.2

vxp  sxp  0 dc {cm+xdc/2}  ac {xac/2}     sin({cm+xdc/2}  {xamp/2}   {fx} 0 0 {phx})
vxn  sxn  0 dc {cm-xdc/2}  ac {xac/2} 180 sin({cm-xdc/2}  {-xamp/2}  {fx} 0 0 {phx})
vyip syip 0 dc {cm+yidc/2}                sin({cm+yidc/2} {yiamp/2}  {fy} 0 0 0)
vyin syin 0 dc {cm-yidc/2}                sin({cm-yidc/2} {-yiamp/2} {fy} 0 0 0)
vyqp syqp 0 dc {cm+yqdc/2}                sin({cm+yqdc/2} {yqamp/2}  {fy} 0 0 90)
vyqn syqn 0 dc {cm-yqdc/2}                sin({cm-yqdc/2} {-yqamp/2} {fy} 0 0 90)
rxp  sxp  xp  1k
rxn  sxn  xn  1k
ryip syip yip 1k
ryin syin yin 1k
ryqp syqp yqp 1k
ryqn syqn yqn 1k
