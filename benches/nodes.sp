vband nodes: net admittance at every base and collector, all 16 codes, 1 to 110 GHz
.include $ROOT/circuits/vband_top.sp
.param code=8 probe=1

* SUPPLY, REFERENCE AND HELD CODE
.include $ROOT/benches/held_code.inc

* PORTS AND PROBES
* One probe at a time carries 1 A of AC, so v(node) is the node's impedance with every
* real termination in place.
rsrc rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top
ip1 0 xdut.b1 dc 0 ac {probe==1}
ip2 0 xdut.c1 dc 0 ac {probe==2}
ip3 0 xdut.b2 dc 0 ac {probe==3}
ip4 0 xdut.c2 dc 0 ac {probe==4}
ip5 0 xdut.b3 dc 0 ac {probe==5}
ip6 0 xdut.c3 dc 0 ac {probe==6}

.control
set num_threads=1
* A parallel resonance (Im Y rising through zero) with negative Re Y is a node that can
* oscillate, whatever K says at the ports.
let gmin = 1e3
let worst_code = -1
let worst_node = -1
let worst_f = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  let n = 1
  while n < 7
    alterparam probe = $&n
    reset
    ac lin 219 1e9 110e9
    if n = 1
      let z = v(xdut.b1)
    end
    if n = 2
      let z = v(xdut.c1)
    end
    if n = 3
      let z = v(xdut.b2)
    end
    if n = 4
      let z = v(xdut.c2)
    end
    if n = 5
      let z = v(xdut.b3)
    end
    if n = 6
      let z = v(xdut.c3)
    end
    let y = 1/z
    let b = imag(y)
    let g = real(y)
    let f = real(frequency)
    let k = 0
    let last = length(b) - 1
    while k < last
      if b[k] < 0
        if b[k+1] >= 0
          let share = -b[k]/(b[k+1] - b[k])
          let gx = g[k] + share*(g[k+1] - g[k])
          if gx < const.gmin
            let const.gmin = gx
            let const.worst_code = $c
            let const.worst_node = n
            let const.worst_f = f[k] + share*(f[k+1] - f[k])
          end
        end
      end
      let k = k + 1
    end
    destroy
    let n = n + 1
  end
end
setplot const
let node_g_min_ms = 1000*gmin
let node_f_ghz = worst_f/1e9
echo "node_g_min_ms = $&node_g_min_ms"
echo "node_worst = $&worst_node"
echo "node_worst_code = $&worst_code"
echo "node_f_ghz = $&node_f_ghz"
.endc
.end
