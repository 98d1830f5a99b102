"""Training from reset on the model, for outdrift.train."""

import traceback

import cocotb

import harness

MAX_TRAINING_WORDS = 60000    # the bench's own backstop beyond the logic's time-out


@cocotb.test()
async def train(dut):
    job = harness.load_job()
    result = {}
    try:
        link = harness.make_link(job)
        bench = harness.Bench(dut, link, seed=job.get("seed", 1))
        await bench.start()
        state = await bench.train(job.get("max_words", MAX_TRAINING_WORDS))
        result.update(state)
        result["bit_offset"] = await bench.bit_offset()
        result["trace"] = bench.trace
        result["faults"] = bench.faults
        if not state["status"] & (harness.TRAINED | harness.CAL_FAIL):
            result["error"] = f"neither trained nor cal_fail after {bench.word} words"
    except Exception as error:
        result["error"] = f"{type(error).__name__}: {error}"
        result["traceback"] = traceback.format_exc()
        harness.write_result(job, result)
        raise
    harness.write_result(job, result)
