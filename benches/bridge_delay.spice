* Kit cells that time the controller's inputs

* Two buffers in series stand for the clock buffer and the flip-flop's clock to
* output. Every input goes through one, so ahead keeps its timing against done.
.subckt bridge_delay in out vdd vss
xclock middle in vdd vss sg13g2_buf_1
xflop out middle vdd vss sg13g2_buf_1
.ends bridge_delay
