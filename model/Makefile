# model: the measurement command (pllmeasure), the third-order loop response (loopcalc)
# and their tests. Called from the top Makefile as $(MAKE) -C model BUILD=../build.
BUILD    ?= ../build
CXX      ?= g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra
CASES    ?= ../tests/cases

BIN  := $(BUILD)/bin
OBJ  := $(BUILD)/obj/model
WORK := $(BUILD)/model_tests

LIB_SRC  := wrdata.cpp crossings.cpp phase.cpp tuning.cpp spur.cpp overlap.cpp \
            loop_response.cpp args.cpp cli.cpp
TEST_SRC := $(wildcard tests/*.cpp)

LIB_OBJ  := $(LIB_SRC:%.cpp=$(OBJ)/%.o)
TEST_OBJ := $(TEST_SRC:%.cpp=$(OBJ)/%.o)

.PHONY: all test clean
all: $(BIN)/pllmeasure $(BIN)/loopcalc $(BIN)/model_tests

$(BIN)/pllmeasure: $(OBJ)/pllmeasure.o $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/loopcalc: $(OBJ)/loopcalc.o $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/model_tests: $(TEST_OBJ) $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: %.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -c -o $@ $<

test: $(BIN)/model_tests
	@mkdir -p $(WORK)
	$(BIN)/model_tests --work $(WORK) --cases $(CASES)

clean:
	rm -rf $(OBJ) $(BIN)/pllmeasure $(BIN)/loopcalc $(BIN)/model_tests $(WORK)

-include $(LIB_OBJ:.o=.d) $(TEST_OBJ:.o=.d) $(OBJ)/pllmeasure.d $(OBJ)/loopcalc.d
