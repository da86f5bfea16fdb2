* ------------------------------------------------------------------------
* channel_blocks.spice   the channel and its leaf blocks
* ------------------------------------------------------------------------
.include ../spice/biavel_chan.spice
.include ../spice/biavel_core.spice
.include ../spice/biavel_bias.spice
.include ../spice/biavel_ladder.spice
.include ../spice/biavel_trimdac.spice
.include ../spice/biavel_decode.spice
