# Design review runs: each is made once and recorded in the review table, and none gates CI.
# Logs go to build/review; signoff sim keeps each bench's last runs under build/signoff. signoff sim
# exits 1 when a row is missed, and these runs record misses too, so each command goes on after one.

REVIEW := build/review
SIM := signoff sim signoff/jamgm.toml
FIVE := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: review review-dr1 review-dr2 review-dr3 review-dr4 review-dr5 review-dr6 review-dr8 review-dr9 review-dr10 \
	review-headroom review-crossings

review: review-dr1 review-dr2 review-dr3 review-dr4 review-dr5 review-dr6 review-dr8 review-dr9 review-dr10 \
	review-headroom review-crossings

$(REVIEW):
	mkdir -p $@

# power-down at ff_hot with the clock running, avdd and dvdd apart
review-dr1: all | $(REVIEW)
	$(SIM) powerdown --corner ff_hot > $(REVIEW)/dr1.log 2>&1; true

# VDS - Vdsat of every transconductor and CMFB device, source CM at vcm and vcm +- 50 mV
# The deck names the cells' devices, which extraction renames, so it runs on the schematics; a margin line
# without its value fails the target.
review-dr2: all | $(REVIEW)
	for corner in $(FIVE); do \
		$(SIM) dr2 --corner $$corner --samples 0 --schematic; \
		grep '^margin ' build/signoff/jamgm.sim.dr2/spec/dr2/$$corner/run.log > $(REVIEW)/dr2_$$corner.txt || exit 1; \
		awk 'NF < 4 || $$NF !~ /^-?[0-9.]+(e-?[0-9]+)?$$/ { bad = 1 } END { exit bad }' $(REVIEW)/dr2_$$corner.txt || exit 1; \
	done > $(REVIEW)/dr2.log 2>&1

# Gm over temperature at ss, tt and ff against the sizing script
review-dr3: all | $(REVIEW)
	$(PYTHON) -m sizing dr3 > $(REVIEW)/dr3.log 2>&1

# Gm and its excess phase at 150 MHz, one cell, every corner
review-dr4: all | $(REVIEW)
	for corner in $(FIVE); do $(SIM) dr4 --corner $$corner --samples 0; true; done > $(REVIEW)/dr4.log 2>&1

# Gm and the cutoff at tt with avdd at 1.08, 1.20 and 1.32 V
review-dr5: all | $(REVIEW)
	{ $(SIM) dr4 --corner tt --samples 0 --at vdd=1.08,1.2,1.32; \
	  $(SIM) ac --corner tt --samples 0 --at vdd=1.08,1.2,1.32; true; } > $(REVIEW)/dr5.log 2>&1

# THD at the cold corners, THD at input CM of vcm +- 50 mV, and one cell's HD3 at 100 mV peak
review-dr6: all | $(REVIEW)
	{ $(SIM) thd --corner ff_cold --samples 0; \
	  $(SIM) thd --corner ss_cold --samples 0; \
	  $(SIM) thd --corner tt --samples 0 --at cmoff=-0.05,0.05; \
	  for corner in $(FIVE); do $(SIM) dr6 --corner $$corner --samples 0; done; true; } > $(REVIEW)/dr6.log 2>&1

# avdd and dvdd ramped together from zero with en high, tt
review-dr8: all | $(REVIEW)
	$(SIM) dr8 --corner tt --samples 0 > $(REVIEW)/dr8.log 2>&1; true

# bias start-up and cutoff at ff_hot with dvdd at 1.08 V under avdd at 1.32 V
review-dr9: all | $(REVIEW)
	{ $(SIM) startup --corner ff_hot --samples 0 --at dvdd=1.08; \
	  $(SIM) ac --corner ff_hot --samples 0 --at dvdd=1.08; true; } > $(REVIEW)/dr9.log 2>&1

# enable at ss_cold with the en edge stepped by 1 ns across one clock period
review-dr10: all | $(REVIEW)
	$(SIM) enable --corner ss_cold --samples 0 \
		--at ten=12.3e-9,13.3e-9,14.3e-9,15.3e-9,16.3e-9,17.3e-9,18.3e-9,19.3e-9,20.3e-9,21.3e-9 \
		> $(REVIEW)/dr10.log 2>&1; true

# least VDS - Vdsat of every saturated device of the front end, every corner
review-headroom: all | $(REVIEW)
	for corner in $(FIVE); do $(SIM) headroom --corner $$corner --samples 0; true; done > $(REVIEW)/headroom.log 2>&1

# each block's shortest bench with MOS, supply and passive corners crossed, and at the skewed MOS corners
review-crossings: all | $(REVIEW)
	{ $(PYTHON) -m tools.crossings ac --post "python3 -m meas.post ac"; \
	  $(PYTHON) -m tools.crossings dr4_gm; \
	  $(PYTHON) -m tools.crossings offset; \
	  $(PYTHON) -m tools.crossings cmfb --post "python3 -m meas.post cmfb --file \$$SIGNOFF_DIR/cmfb1.txt && python3 -m meas.post cmfb --file \$$SIGNOFF_DIR/cmfb2.txt"; \
	  $(PYTHON) -m tools.crossings startup --post "python3 -m meas.post startup --final 20e-9"; \
	} > $(REVIEW)/crossings.log 2>&1
