# rajvga

CONFIG := signoff/rajvga.toml
CORNERS := tt ss_cold ff_hot ss_cold_rlow ff_hot_rhigh
BENCHES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(CONFIG))
BENCH ?= chain_tran
CORNER ?= tt

.PHONY: sim bench test pending gds

# whole circuit at the typical corner, gain at the bottom, middle and top of the span
sim:
	@$(MAKE) --no-print-directory bench BENCH=chain_tran CORNER=tt

bench: gds
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)" >&2; exit 2;; esac
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; benches: $(BENCHES)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# drawn converter core, read by signoff/rajvga_core.toml
gds:
	python3 layout/rajvga_core.py

# sign-off on every configuration, then the project's own tests
test:
	bash tests/run_all.sh

pending:
	@cat signoff/pending
