# Layout: via1 on a narrow stripe

The generators draw the source, drain and guard-ring stripes in metal1 0.23 um wide, narrower than Magic's 0.26 um via1. A via1 placed straight on a stripe passed the kit's KLayout deck but gave 5565 errors of Magic's via.5a rule (metal1 must extend 0.03 um past the via on two opposite sides), one set at every corner of every via.

Each via1 now gets its own metal1 landing of 0.26 by 0.38 um. The landings keep 0.23 um to the neighbouring stripe at the 0.48 um finger pitch of l = 0.15 um devices. Both DRC decks then report no error.
