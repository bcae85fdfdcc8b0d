# ctest's order of the slow tests, read after the discovered ones. ctest starts the tests of
# highest COST first, so that no long test starts last on few cores. A hand-deck file's HandPoints
# test simulates the points that its other tests read and runs before them as a fixture, so that
# they do not wait on its lock with a core idle.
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

# seconds on one core
function(decor_cost)
  set(args ${ARGN})
  while(args)
    list(POP_FRONT args name seconds)
    decor_known(${name})
    set_tests_properties(${name} PROPERTIES COST ${seconds})
  endwhile()
endfunction()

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
  TableAlone.SetupAndPulseTablesAloneEqualTheSameTablesAfterTheDelayTable 100
  HandPoints.DecorPointAnswersEveryScanFlopEntry 27
  HandPoints.DecorPointAnswersEveryLatchEntry 20
  HandPoints.DecorPointAnswersEveryClockGateEntry 16
  HandPoints.DecorPointAnswersTheEnableFlopEntry 18
  HandFlopDelay.ClockToQSlowestSideState 27
  RunnerCache.PointAfterCachedPointEqualsPointAfterFreshLoad 20
  RunnerCells.EachRunnerLoadsItsOwnCircuit 19
  WorkerRestart.ResumesFromTheResultFileWithTheSameValues 18
  Verify.UnrefinedPulseTableMissesAndTheRefinedOneMeetsTheGate 18
  SceStates.TheTwoStatesOfSceSetupDifferByMoreThanTheVerifyBound 17
  HandFlopSetup.DRiseAgainstClockRise 16
  HandFlopHold.EnableFallingJustAfterClockLetsQRise 15
  HandFlopHold.DFallStoresTheOldOne 15
  HandPulse.MinPulseWidthOfGate 15
  ProgressLine.OneLineEveryCountOfPoints 12
  Verify.ReadsTheCharacterisationsResultsAndSimulatesNoPointTheyHold 11
  HandGatePulse.* 11
  HandCapacitance.* 10
  HandGateSetup.* 9
  HandGateHold.* 8
  FlopProbe.* 8
  GatingPoint.* 7
  HandHold.HoldFallingRiseKeepsTheOldValue 7
  HandSetup.SetupFallingRiseAgainstTheClosingEdge 7
  HandDelay.UnseenPointAgainstAPlainDeck 7
  CharLoadFailure.EndsAtOnceWithOneMessageAndNoRestart 5
  SessionLoad.MissingModelSectionFailsAtOnceAndNoLoadFollows 5)
