# model: the measurement command (pllmeasure), the third-order loop response (loopcalc),
# the event-driven loop model around the Verilated logic (pllmodel), and their tests.
# Called from the top Makefile as $(MAKE) -C model BUILD=../build.
#   RTL        the logic's SystemVerilog folder (pll_logic.sv and the modules it uses);
#              the project's rtl/ unless given, e.g. make RTL=/abs/path
#   VERILATOR  the verilator command (the machine's own; checked for, never installed)
BUILD     ?= ../build
CXX       ?= g++
CXXFLAGS  := -O2 -std=c++17 -Wall -Wextra
CASES     ?= ../tests/cases
RTL       ?= ../rtl
VERILATOR ?= verilator

BIN  := $(BUILD)/bin
OBJ  := $(BUILD)/obj/model
WORK := $(BUILD)/model_tests
VOBJ := $(OBJ)/vlogic

LIB_SRC  := wrdata.cpp crossings.cpp phase.cpp tuning.cpp spur.cpp overlap.cpp \
            loop_response.cpp args.cpp cli.cpp
LIB_SRC  += loopcount.cpp
# the oscillator's ISF and its phase noise from the frozen points' .noise
LIB_SRC  += isf.cpp osc_noise.cpp
# the logic flow's figures from its reports (flowreport)
LIB_SRC  += flowreport.cpp
TEST_SRC := $(wildcard tests/*.cpp)
# the loop model: one file a block, the loop, its runs and the command
LOOP_SRC := loop/params.cpp loop/filter.cpp loop/oscillator.cpp loop/logic_port.cpp \
            loop/pllmodel.cpp loop/response.cpp loop/runs.cpp loop/fast_start.cpp loop/agreement.cpp \
            loop/model_cli.cpp loop/trim.cpp loop/noise.cpp loop/edge_noise.cpp
LOOP_TEST_SRC := $(wildcard tests/loop/*.cpp) tests/model_tests.cpp tests/signals.cpp

LIB_OBJ       := $(LIB_SRC:%.cpp=$(OBJ)/%.o)
TEST_OBJ      := $(TEST_SRC:%.cpp=$(OBJ)/%.o)
LOOP_OBJ      := $(LOOP_SRC:%.cpp=$(OBJ)/%.o)
LOOP_TEST_OBJ := $(LOOP_TEST_SRC:%.cpp=$(OBJ)/%.o)

# The Verilated logic: verilator --cc on every .sv of $(RTL) (packages, *_pkg.sv, first),
# top pll_logic, compiled with the model's -O2.
RTL_SV    := $(wildcard $(RTL)/*.sv)
RTL_ORDER := $(filter %_pkg.sv,$(RTL_SV)) $(filter-out %_pkg.sv,$(RTL_SV))
VLIBS     := $(VOBJ)/libVpll_logic.a $(VOBJ)/libverilated.a
VROOT      = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VLDLIBS   := -pthread -latomic

.PHONY: all test clean FORCE
all: $(BIN)/pllmeasure $(BIN)/loopcalc $(BIN)/model_tests $(BIN)/pllmodel $(BIN)/pllmodel_tests $(BIN)/flowreport

$(BIN)/pllmeasure: $(OBJ)/pllmeasure.o $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/loopcalc: $(OBJ)/loopcalc.o $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/flowreport: $(OBJ)/flowreport_main.o $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/model_tests: $(TEST_OBJ) $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/pllmodel: $(OBJ)/loop/pllmodel_main.o $(LOOP_OBJ) $(LIB_OBJ) $(VLIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(VLDLIBS)

$(BIN)/pllmodel_tests: $(LOOP_TEST_OBJ) $(LOOP_OBJ) $(LIB_OBJ) $(VLIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(VLDLIBS)

$(OBJ)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -c -o $@ $<

# logic_port alone sees Verilator's headers
$(OBJ)/loop/logic_port.o: loop/logic_port.cpp $(VOBJ)/Vpll_logic.h
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -I. -I$(VOBJ) -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd \
	  -MMD -MP -c -o $@ $<

# The RTL folder's path, rewritten only when it changes, so that another RTL re-verilates.
$(VOBJ)/rtl.path: FORCE
	@mkdir -p $(@D)
	@echo '$(abspath $(RTL))' | cmp -s - $@ || echo '$(abspath $(RTL))' > $@

$(VOBJ)/Vpll_logic.h: $(RTL_SV) $(VOBJ)/rtl.path
	@command -v $(VERILATOR) >/dev/null || { echo "model: $(VERILATOR) is required and is not installed" >&2; exit 1; }
	@test -f $(RTL)/pll_logic.sv || { echo "model: no $(RTL)/pll_logic.sv (RTL=$(RTL))" >&2; exit 1; }
	rm -f $(VOBJ)/Vpll_logic* $(VLIBS)
	$(VERILATOR) --cc --no-timing -Wno-fatal --top-module pll_logic --prefix Vpll_logic \
	  --Mdir $(VOBJ) $(RTL_ORDER)

$(VLIBS) &: $(VOBJ)/Vpll_logic.h
	$(MAKE) -C $(VOBJ) -f Vpll_logic.mk CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 \
	  libVpll_logic.a libverilated.a

# The logic's self-checking bench around the model (logic_bench/), and the tests of its
# measurement code (logic_bench/tests/, with the tests' main of tests/model_tests.cpp).
LB_SRC      := logic_bench/bench_measure.cpp logic_bench/spread.cpp logic_bench/logic_run.cpp logic_bench/cases.cpp
LB_TEST_SRC := $(wildcard logic_bench/tests/*.cpp) tests/model_tests.cpp
LB_OBJ      := $(LB_SRC:%.cpp=$(OBJ)/%.o)
LB_TEST_OBJ := $(LB_TEST_SRC:%.cpp=$(OBJ)/%.o)
.PHONY: test-logic-bench clean-logic-bench
all: $(BIN)/logic_bench $(BIN)/logic_bench_tests
test: test-logic-bench
clean: clean-logic-bench

$(BIN)/logic_bench: $(OBJ)/logic_bench/logic_bench_main.o $(LB_OBJ) $(LOOP_OBJ) $(LIB_OBJ) $(VLIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(VLDLIBS)

$(BIN)/logic_bench_tests: $(LB_TEST_OBJ) $(LB_OBJ) $(LOOP_OBJ) $(LIB_OBJ) $(VLIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^ $(VLDLIBS)

test-logic-bench: $(BIN)/logic_bench_tests
	@mkdir -p $(WORK)
	$(BIN)/logic_bench_tests --work $(WORK) --cases $(CASES)

clean-logic-bench:
	rm -rf $(OBJ)/logic_bench $(BIN)/logic_bench $(BIN)/logic_bench_tests

-include $(LB_OBJ:.o=.d) $(LB_TEST_OBJ:.o=.d) $(OBJ)/logic_bench/logic_bench_main.d

test: $(BIN)/model_tests $(BIN)/pllmodel_tests
	@mkdir -p $(WORK)
	$(BIN)/model_tests --work $(WORK) --cases $(CASES)
	$(BIN)/pllmodel_tests --work $(WORK) --cases $(CASES)

clean:
	rm -rf $(OBJ) $(BIN)/pllmeasure $(BIN)/loopcalc $(BIN)/model_tests $(BIN)/pllmodel \
	  $(BIN)/pllmodel_tests $(BIN)/flowreport $(WORK)

-include $(LIB_OBJ:.o=.d) $(TEST_OBJ:.o=.d) $(LOOP_OBJ:.o=.d) $(LOOP_TEST_OBJ:.o=.d) \
  $(OBJ)/pllmeasure.d $(OBJ)/loopcalc.d $(OBJ)/loop/pllmodel_main.d \
  $(OBJ)/flowreport_main.d
