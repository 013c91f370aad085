# Channel of the link model as a Touchstone file; set CHANNEL to use another one
CHANNEL ?= build/channel/channel.s4p

.PHONY: touchstone channel_eye

touchstone: build/channel/channel.s4p

# The generator also writes its SPICE netlist, so a copy goes to build/channel
# and spice/channel.spice is left alone.
build/channel/channel.s4p: channel/fit_channel.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m channel.fit_channel --out build/channel/channel.spice --touchstone $@

# statistical eye of the channel alone, with no front end
channel_eye: $(CHANNEL)
	@mkdir -p build/channel
	$(PYTHON) -m model.pulse $(CHANNEL) --out build/channel/channel_params.json
	$(PYTHON) -m model.eye build/channel/channel_params.json --plot build/channel/bathtub.png
