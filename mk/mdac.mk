# ------------------------------------------------------------------------------
# mdac.mk  tests of the MDAC post scripts, hand-run OTA and corner runs
# ------------------------------------------------------------------------------

MDAC_BUILD := build/ota_gain
CORNER     ?= tt

.PHONY: test-mdac ota-gain crossed

# post scripts of mdac1_settle and the loop benches on small data files, and
# the rail-start bench's figures, about 3 s
test-mdac:
	tclsh tests/mdac1_post.test
	tclsh tests/loop_post.test
	tclsh tests/mdac1_cmfb.test

# OTA gain at zero and full swing at one corner, not part of CI:
# make ota-gain CORNER=ss_hot
ota-gain:
	@case "$(CORNER)" in \
	    tt)      mos=mos_tt; cap=cap_typ; temp=27;  vdd=1.2  ;; \
	    ss_hot)  mos=mos_ss; cap=cap_wcs; temp=85;  vdd=1.08 ;; \
	    ss_cold) mos=mos_ss; cap=cap_wcs; temp=-20; vdd=1.08 ;; \
	    ff_cold) mos=mos_ff; cap=cap_bcs; temp=-20; vdd=1.32 ;; \
	    *) echo "ota-gain: unknown corner $(CORNER)"; exit 1 ;; \
	esac; \
	mkdir -p $(MDAC_BUILD)/$(CORNER) && cd $(MDAC_BUILD)/$(CORNER) && \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && \
	{ echo "* ota1_gain at $(CORNER)"; \
	  echo ".lib cornerMOSlv.lib $$mos"; \
	  echo ".lib cornerCAP.lib $$cap"; \
	  echo ".option method=gear reltol=1e-4"; \
	  echo ".temp $$temp"; \
	  echo ".param vdd=$$vdd vddc=$$vdd vref=0.5"; \
	  echo ".include $(CURDIR)/benches/ota1_gain.sp"; } > run.sp && \
	PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1; status=$$?; \
	grep -E "^[a-z0-9_]+ = |ota1_gain:" run.log; \
	test $$status -eq 0 && test $$(grep -c -E "^gain_[a-z_]+_db = -?[0-9]" run.log) -eq 2 && \
	! grep -q "ota1_gain:" run.log

# block benches at the crossed corners of corners/crossed.toml, not part of
# CI, about 65 CPU minutes, 17 on four cores
crossed:
	signoff sim corners/crossed.toml mdac1_loop mdac1_booster mdac1_settle mdac1_cmfb \
	    stage2_loop stage3_loop stage6_loop comparator clockgen flash2 -j 4 --out build/crossed
