model test deck
.include model_deck.inc
.param vdd=1.2
xdut in out top
.control
op
.endc
