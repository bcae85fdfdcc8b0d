# ctest's order of the slow tests, read after the discovered ones
cmake_policy(VERSION 3.25)
if(NOT DEFINED decor_tests_TESTS)
  return()
endif()

# a discovered test, or a suite that CMakeLists.txt runs as one entry (Suite.*)
function(decor_known name)
  string(REGEX REPLACE "\\.\\*$" "" suite ${name})
  if(NOT name IN_LIST decor_tests_TESTS AND NOT suite IN_LIST decor_tests_SUITES)
    message(WARNING "tests/unit/schedule.cmake: no test ${name}")
  endif()
endfunction()

# Seconds alone on one core, its own processes one after another. ctest starts the tests of
# highest COST first, so that no long test starts last on few cores.
function(decor_cost)
  set(args ${ARGN})
  while(args)
    list(POP_FRONT args name seconds)
    decor_known(${name})
    set_tests_properties(${name} PROPERTIES COST ${seconds})
  endwhile()
endfunction()

# A hand-deck file's HandPoints test simulates the points that its other tests read and runs before
# them as a fixture, so that they do not wait on its lock with a core idle.
function(decor_points setup)
  decor_known(${setup})
  set_tests_properties(${setup} PROPERTIES FIXTURES_SETUP ${setup})
  foreach(name ${ARGN})
    decor_known(${name})
    set_tests_properties(${name} PROPERTIES FIXTURES_REQUIRED ${setup})
  endforeach()
endfunction()

decor_points(HandPoints.DecorPointAnswersEveryLatchEntry
  HandSetup.SetupFallingRiseAgainstTheClosingEdge HandHold.HoldFallingRiseKeepsTheOldValue
  HandPulse.MinPulseWidthOfGate HandCapacitance.* HandDelay.UnseenPointAgainstAPlainDeck)
decor_points(HandPoints.DecorPointAnswersEveryClockGateEntry HandGateSetup.* HandGateHold.* HandGatePulse.*)
decor_points(HandPoints.DecorPointAnswersEveryScanFlopEntry
  HandFlopSetup.DRiseAgainstClockRise HandFlopHold.DFallStoresTheOldOne HandFlopDelay.ClockToQSlowestSideState)
decor_points(HandPoints.DecorPointAnswersTheEnableFlopEntry HandFlopHold.EnableFallingJustAfterClockLetsQRise)

decor_cost(
  SearchValues.FlopKindsWithinTheResolutionOfTheSearchesBefore 150
  SearchValues.LatchKindsWithinTheResolutionOfTheSearchesBefore 60
  SearchValues.ClockGateKindsWithinTheResolutionOfTheSearchesBefore 50
  TableAlone.SetupAndPulseTablesAloneEqualTheSameTablesAfterTheDelayTable 112
  HandSamples.ScanFlopLowPulseNearItsRampBound 79
  HandSamples.EnableSetupUnderNotDAndQKeepsQ 52
  HandSamples.ClockGateLowPulseBetweenEntries 49
  HandSamples.ClockGateLowPulseAtItsEntry 47
  HandSamples.DataHoldUnderEnableStoresTheOldZero 44
  HandPoints.DecorPointAnswersEveryScanFlopEntry 26
  HandPoints.DecorPointAnswersEveryClockGateEntry 20
  HandPoints.DecorPointAnswersEveryLatchEntry 19
  HandPoints.DecorPointAnswersTheEnableFlopEntry 15
  FlopDelayLoad.CellRiseAtLargeLoadsStartsFromTheRail 43
  RunnerCells.EachRunnerLoadsItsOwnCircuit 40
  RunnerCache.PointAfterCachedPointEqualsPointAfterFreshLoad 39
  HandFlopDelay.ClockToQSlowestSideState 35
  WorkerRestart.ResumesFromTheResultFileWithTheSameValues 32
  HandFlopHold.EnableFallingJustAfterClockLetsQRise 30
  Verify.UnrefinedPulseTableMissesAndTheRefinedOneMeetsTheGate 29
  HandFlopHold.DFallStoresTheOldOne 25
  SceStates.TheTwoStatesOfSceSetupDifferByMoreThanTheVerifyBound 22
  HandFlopSetup.DRiseAgainstClockRise 21
  HandPulse.MinPulseWidthOfGate 17
  Verify.ReadsTheCharacterisationsResultsAndSimulatesNoPointTheyHold 15
  HandGatePulse.* 14
  HandGateHold.* 12
  HandGateSetup.* 11
  GatingPoint.* 10
  FlopProbe.* 10
  HandHold.HoldFallingRiseKeepsTheOldValue 9
  HandSetup.SetupFallingRiseAgainstTheClosingEdge 9
  HandCapacitance.* 8
  SessionLoad.MissingModelSectionFailsAtOnceAndNoLoadFollows 8
  ProgressLine.OneLineEveryCountOfPoints 8
  HandDelay.UnseenPointAgainstAPlainDeck 8
  CharLoadFailure.EndsAtOnceWithOneMessageAndNoRestart 7)
