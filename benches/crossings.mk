# Crossings and overload recovery, outside CI

CROSSINGS_CONFIG = benches/crossings.toml
CROSSINGS_OUT = build/crossings
CROSSINGS_CORNERS = ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
CROSSINGS_BENCHES = tgate,strongarm,ladder,phases,ota1_loop,ota2_loop,int1_step,coefficient,int1_gain
CROSSINGS_CORES ?= 2
OVERLOAD_OUT = build/overload
OVERLOAD_CORNER ?= ss_cold
comma := ,

.PHONY: crossings overload

# Run each block's shortest bench at the crossings and table the figures
# Sampled rows are left out, so the coefficient bench runs once on nominal devices.
# Write the table even when a row misses, then fail with sign-off's status.
crossings: rtl
	status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(subst $(comma), ,$(CROSSINGS_BENCHES)) \
		--corner $(CROSSINGS_CORNERS) --samples 0 -j $(CROSSINGS_CORES) --out $(CROSSINGS_OUT) || status=$$?; \
	$(PYTHON) -m lasso_notch.crossings $(CROSSINGS_OUT)/spec --config $(CROSSINGS_CONFIG) \
		--benches $(CROSSINGS_BENCHES) --corners $(CROSSINGS_CORNERS) --output $(CROSSINGS_OUT)/table.rst \
		&& exit $$status

# Run the whole circuit through a +3 dBFS burst and judge its recovery
overload: rtl
	signoff sim $(CROSSINGS_CONFIG) overload --corner $(OVERLOAD_CORNER) -j 1 --out $(OVERLOAD_OUT)
