# ==============================================================================
# expect_failure.cmake
# Runs a command that must fail with a given message
# ==============================================================================

execute_process(COMMAND ${COMMAND} ${ARGUMENTS}
                RESULT_VARIABLE status
                OUTPUT_VARIABLE output
                ERROR_VARIABLE messages)

if(status EQUAL 0)
  message(FATAL_ERROR "command succeeded but must fail\n${output}${messages}")
endif()
if(NOT status MATCHES "^[0-9]+$")
  message(FATAL_ERROR "command did not exit normally: ${status}\n${messages}")
endif()
string(FIND "${messages}" "${MESSAGE}" found)
if(found EQUAL -1)
  message(FATAL_ERROR "message '${MESSAGE}' missing from:\n${messages}")
endif()
if(NOT output STREQUAL "")
  message(FATAL_ERROR "figures printed by a failed run:\n${output}")
endif()
