// ---------------------------------------------------------------------------
// cli11_compiled.cpp - CLI11's implementation, compiled once
// ---------------------------------------------------------------------------
// Every target compiles with CLI11_COMPILE, so the headers declare CLI11's
// functions and only this file defines them. Header-only, each file that
// included CLI/CLI.hpp spent about 4 s at -O3 compiling the same functions.
#include <CLI/impl/App_inl.hpp>
#include <CLI/impl/Argv_inl.hpp>
#include <CLI/impl/Config_inl.hpp>
#include <CLI/impl/Encoding_inl.hpp>
#include <CLI/impl/Formatter_inl.hpp>
#include <CLI/impl/Option_inl.hpp>
#include <CLI/impl/Split_inl.hpp>
#include <CLI/impl/StringTools_inl.hpp>
#include <CLI/impl/Validators_inl.hpp>
