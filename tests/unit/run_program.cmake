# ----------------------------------------------------------------------------
# run_program.cmake     runs one program and checks its exit code and output
# ----------------------------------------------------------------------------
# ctest splits a ; list, so ARGUMENTS separates the program's words with |.
# STDOUT and STDERR are expressions the whole output must match, and EMPTY
# asks for none. FOLDER is emptied first and must stay empty.
cmake_policy(VERSION 3.20)
string(REPLACE "|" ";" words "${ARGUMENTS}")
if(DEFINED FOLDER)
  file(REMOVE_RECURSE "${FOLDER}")
  file(MAKE_DIRECTORY "${FOLDER}")
endif()
execute_process(COMMAND "${PROGRAM}" ${words}
                RESULT_VARIABLE code OUTPUT_VARIABLE out ERROR_VARIABLE err)

set(faults "")
if(NOT code STREQUAL "${CODE}")
  string(APPEND faults "exit code ${code}, not ${CODE}\n")
endif()
foreach(stream STDOUT STDERR)
  if(stream STREQUAL "STDOUT")
    set(text "${out}")
  else()
    set(text "${err}")
  endif()
  if(NOT DEFINED ${stream})
    continue()
  endif()
  if("${${stream}}" STREQUAL "EMPTY")
    if(NOT text STREQUAL "")
      string(APPEND faults "${stream} is not empty\n")
    endif()
  elseif(NOT text MATCHES "${${stream}}")
    string(APPEND faults "${stream} does not match '${${stream}}'\n")
  endif()
endforeach()
if(DEFINED FOLDER)
  file(GLOB left "${FOLDER}/*")
  if(left)
    string(APPEND faults "left behind: ${left}\n")
  endif()
  file(REMOVE_RECURSE "${FOLDER}")
endif()

if(faults)
  message(FATAL_ERROR "${PROGRAM} ${words}\n${faults}--- stdout\n${out}--- stderr\n${err}")
endif()
